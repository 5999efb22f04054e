#!/usr/bin/env python3
# capmon bias core testbench

import math
from pathlib import Path

import harness
from capmon.netlist import start_injector

DCC = 0.01
WINDOW_CYCLES = 25


def main():
    env = harness.environment()
    plan = harness.timing(env)
    cells = harness.netlist_with_c2(env, 0.0, "nominal")
    _, injector_current = start_injector(Path(cells).read_text(), harness.BENCH_CORE)
    span = 2 * WINDOW_CYCLES * harness.CLOCK_PERIOD

    # C2 selected at nominal, then +1% and -1%
    ends = [plan.core_first_window + span]
    ends.append(ends[-1] + plan.settle(DCC * 1.3) + span)
    ends.append(ends[-1] + plan.settle(2 * DCC * 1.3) + span)
    alters = [(ends[0], 1 + harness.C2_UNITS * DCC), (ends[1], 1 - harness.C2_UNITS * DCC)]
    sel_edges = [(10 * harness.CLOCK_PERIOD + plan.ph1_offset, 1)]
    wave = harness.simulate_core(env, "core", cells, ends[-1] + 0.1e-6, sel_edges, alters, save=injector_current)
    t = wave["time"]
    bias = wave["i(vcopy)"]

    # bias current over two windows at each C2
    results = harness.bias_windows(t, bias, ends, span, WINDOW_CYCLES)
    (_, i0), (_, i_plus), (_, i_minus) = results
    injector = harness.cycle_mean(t, wave[injector_current], ends[0] - span / 2, WINDOW_CYCLES)

    harness.emit("bias_ua", i0 * 1e6)
    harness.emit("dlni_dlnc", math.log(i_plus / i0) / math.log(1 + DCC))
    harness.emit("dlni_dlnc", math.log(i_minus / i0) / math.log(1 - DCC))
    harness.emit("settle_ppm", 1e6 * max(abs(last / first - 1) for first, last in results))
    # the injector current can read slightly negative, from its junction leakage
    harness.emit("leg_ppm", 1e6 * abs(injector / i0))


if __name__ == "__main__":
    harness.run_bench(main)
