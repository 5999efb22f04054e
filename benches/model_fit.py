#!/usr/bin/env python3
# capmon model fit testbench

import harness
import modelbench

DCC = 0.01


def main():
    env = harness.environment()
    cells = harness.netlist_with_c2(env, 0.0, "nominal")
    params = modelbench.fit(env, "model_fit", cells)

    # run the fitted model in Icarus at C0 and C0 (1 +- 1%)
    f0, f_plus, f_minus = modelbench.icarus_frequencies(env, "model_fit", params, DCC)
    _, alpha_plus, alpha_minus = modelbench.model_alpha(f0, f_plus, f_minus, DCC)

    harness.emit("alpha", alpha_plus)
    harness.emit("alpha", alpha_minus)
    harness.emit("f_mhz", f0 / 1e6)
    harness.emit("i0_ua", params["I0_A"] * 1e6)
    harness.emit("n_exp", params["N_EXP"])
    harness.emit("cp_ff", params["CP_F"] * 1e15)
    harness.emit("g_exp", params["G_EXP"])
    harness.emit("tau_us", params["TAU_S"] * 1e6)
    harness.emit("t_start_us", params["T_START_S"] * 1e6)


if __name__ == "__main__":
    harness.run_bench(main)
