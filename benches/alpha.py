#!/usr/bin/env python3
# capmon sensitivity testbench


import harness
from harness import measure

DCC = 0.01


def main():
    env = harness.environment()
    cells = harness.netlist_with_c2(env, 0.0, "nominal")

    # run C2 at nominal, +1% and -1%, C2 selected
    (f0, settle0), (f_plus, settle_plus), (f_minus, settle_minus) = harness.sweep(
        env, "alpha", cells, [0.0, DCC, -DCC], options=harness.FAST_OPTIONS)

    harness.emit("alpha", measure.alpha(f0, f_plus, DCC))
    harness.emit("alpha", measure.alpha(f0, f_minus, -DCC))
    for frequency in (f0, f_plus, f_minus):
        harness.emit("f_mhz", frequency / 1e6)
    harness.emit("settle_ppm", 1e6 * max(settle0, settle_plus, settle_minus))


if __name__ == "__main__":
    harness.run_bench(main)
