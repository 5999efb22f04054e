// capmon model parameters at ff_hot
// written by scripts/model_params.py (make model-params) from `signoff sim signoff/capmon.toml model_fit --corner ff_hot` at commit d0be69f with local changes
localparam real CAPMON_C0_F = 4.225016900e-14;
localparam real CAPMON_CP_F = 2.531553920e-14;
localparam real CAPMON_N_EXP = 1.705726019e+00;
localparam real CAPMON_I0_A = 4.584682652e-07;
localparam real CAPMON_F0_HZ = 1.558852416e+07;
localparam real CAPMON_G_EXP = 9.526447849e-01;
localparam real CAPMON_T_START_S = 1.427545921e-06;
localparam real CAPMON_TAU_S = 3.571872683e-07;
