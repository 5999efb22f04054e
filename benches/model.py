#!/usr/bin/env python3
# capmon model agreement testbench

from concurrent.futures import ThreadPoolExecutor

import harness
import modelbench

DCC = 0.01
# The 10% agreement needs the macro's alpha to about 0.1%, so the second point settles to
# 20 ppm of f and takes one window.
RESIDUAL = 2e-5


def main():
    env = harness.environment()
    cells = harness.netlist_with_c2(env, 0.0, "nominal")

    # fit the model from the blocks while the whole macro runs at C2 +- 1%
    wait = harness.timing(env).settle(2 * DCC, residual=RESIDUAL)
    with ThreadPoolExecutor(2) as pool:
        macro = pool.submit(harness.sweep, env, "model_macro", cells, [DCC, -DCC], count=1,
                            step_wait=wait, options=harness.FAST_OPTIONS)
        params = modelbench.fit(env, "model", cells)
        (f_plus, settle_plus), (f_minus, settle_minus) = macro.result()
    alpha_macro = modelbench.model_alpha(1.0, f_plus, f_minus, DCC)[0]

    f0, fm_plus, fm_minus = modelbench.icarus_frequencies(env, "model", params, DCC)
    alpha_model = modelbench.model_alpha(f0, fm_plus, fm_minus, DCC)[0]

    harness.emit("alpha_model", alpha_model)
    harness.emit("alpha_macro", alpha_macro)
    harness.emit("alpha_error_pct", 100 * abs(alpha_model / alpha_macro - 1))
    harness.emit("f_model_mhz", f0 / 1e6)
    harness.emit("settle_ppm", 1e6 * max(settle_plus, settle_minus))


if __name__ == "__main__":
    harness.run_bench(main)
