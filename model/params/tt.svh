// capmon model parameters at tt
// written by scripts/model_params.py (make model-params) from `signoff sim signoff/capmon.toml model_fit --corner tt` at commit 817b794
localparam real CAPMON_C0_F = 5.012640000e-14;
localparam real CAPMON_CP_F = 1.718795555e-14;
localparam real CAPMON_N_EXP = 1.551788078e+00;
localparam real CAPMON_I0_A = 5.762027646e-07;
localparam real CAPMON_F0_HZ = 1.086959149e+07;
localparam real CAPMON_G_EXP = 9.425032034e-01;
localparam real CAPMON_T_START_S = 1.651016097e-06;
localparam real CAPMON_TAU_S = 3.209366314e-07;
