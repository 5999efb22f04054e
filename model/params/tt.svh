// capmon model parameters at tt
// written by scripts/model_params.py (make model-params) from `signoff sim signoff/capmon.toml model_fit --corner tt` at commit d0be69f with local changes
localparam real CAPMON_C0_F = 5.012640000e-14;
localparam real CAPMON_CP_F = 2.674894637e-14;
localparam real CAPMON_N_EXP = 1.708620821e+00;
localparam real CAPMON_I0_A = 4.433797414e-07;
localparam real CAPMON_F0_HZ = 1.174873255e+07;
localparam real CAPMON_G_EXP = 1.015879095e+00;
localparam real CAPMON_T_START_S = 1.724933207e-06;
localparam real CAPMON_TAU_S = 3.496360659e-07;
