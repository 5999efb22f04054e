// capmon model parameters at ss_cold
// written by scripts/model_params.py (make model-params) from `signoff sim signoff/capmon.toml model_fit --corner ss_cold` at commit d0be69f with local changes
localparam real CAPMON_C0_F = 5.893098350e-14;
localparam real CAPMON_CP_F = 1.728685544e-14;
localparam real CAPMON_N_EXP = 1.452712944e+00;
localparam real CAPMON_I0_A = 3.800382455e-07;
localparam real CAPMON_F0_HZ = 7.955635099e+06;
localparam real CAPMON_G_EXP = 9.994114297e-01;
localparam real CAPMON_T_START_S = 3.087692542e-06;
localparam real CAPMON_TAU_S = 3.571235916e-07;
