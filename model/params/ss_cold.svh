// capmon model parameters at ss_cold
// written by scripts/model_params.py (make model-params) from `signoff sim signoff/capmon.toml model_fit --corner ss_cold` at commit 817b794
localparam real CAPMON_C0_F = 5.893098350e-14;
localparam real CAPMON_CP_F = 7.746810951e-15;
localparam real CAPMON_N_EXP = 1.330507676e+00;
localparam real CAPMON_I0_A = 4.905516897e-07;
localparam real CAPMON_F0_HZ = 7.585381533e+06;
localparam real CAPMON_G_EXP = 9.485624838e-01;
localparam real CAPMON_T_START_S = 3.346761550e-06;
localparam real CAPMON_TAU_S = 3.314702473e-07;
