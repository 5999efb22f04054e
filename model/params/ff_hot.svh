// capmon model parameters at ff_hot
// written by scripts/model_params.py (make model-params) from `signoff sim signoff/capmon.toml model_fit --corner ff_hot` at commit 817b794
localparam real CAPMON_C0_F = 4.225016900e-14;
localparam real CAPMON_CP_F = 1.691067109e-14;
localparam real CAPMON_N_EXP = 1.536844705e+00;
localparam real CAPMON_I0_A = 5.918876174e-07;
localparam real CAPMON_F0_HZ = 1.403193959e+07;
localparam real CAPMON_G_EXP = 8.993634352e-01;
localparam real CAPMON_T_START_S = 1.347421631e-06;
localparam real CAPMON_TAU_S = 3.224976882e-07;
