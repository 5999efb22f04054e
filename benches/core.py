#!/usr/bin/env python3
# capmon bias core testbench

import math

import harness

DCC = 0.01
WINDOW_CYCLES = 50
INJECTOR = "@m.xcore.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]"


def main():
    env = harness.environment()
    plan = harness.timing(env)
    cells = harness.netlist_with_c2(env, 0.0, "nominal")
    span = 2 * WINDOW_CYCLES * harness.CLOCK_PERIOD

    # C2 selected at nominal, then +1% and -1%
    ends = [plan.first_window + span]
    ends.append(ends[-1] + plan.wait + span)
    ends.append(ends[-1] + plan.wait + span)
    alters = [(ends[0], 1 + harness.C2_UNITS * DCC), (ends[1], 1 - harness.C2_UNITS * DCC)]
    sel_edges = [(10 * harness.CLOCK_PERIOD + plan.ph1_offset, 1)]
    wave = harness.simulate_core(env, "core", cells, ends[-1] + 0.1e-6, sel_edges, alters, save=INJECTOR)
    t = wave["time"]
    bias = wave["i(vcopy)"]

    # bias current over two windows at each C2
    results = harness.bias_windows(t, bias, ends, span, WINDOW_CYCLES)
    (_, i0), (_, i_plus), (_, i_minus) = results
    injector = harness.cycle_mean(t, wave[INJECTOR.lower()], ends[0] - span / 2, WINDOW_CYCLES)

    harness.emit("bias_ua", i0 * 1e6)
    harness.emit("dlni_dlnc", math.log(i_plus / i0) / math.log(1 + DCC))
    harness.emit("dlni_dlnc", math.log(i_minus / i0) / math.log(1 - DCC))
    harness.emit("settle_ppm", 1e6 * max(abs(last / first - 1) for first, last in results))
    # the injector current can read slightly negative, from its junction leakage
    harness.emit("leg_ppm", 1e6 * abs(injector / i0))


if __name__ == "__main__":
    harness.run_bench(main)
