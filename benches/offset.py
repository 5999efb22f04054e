#!/usr/bin/env python3
# capmon equal-pair offset testbench

import math

import harness
from harness import measure

DCC = 0.01
WINDOW_CYCLES = 25
# The gain only scales the offset, so 1e-4 left of its 1.3% step moves the figure by under 1%.
GAIN_RESIDUAL = 1e-4

# The equal pair's SEL edge kicks the bias current by about 0.4% with the drawn clock
# generator, and its tail outlasts the wait for a 2% step of f.
SEL_TAIL = 2.0e-6

# capacitor mismatch off, transistors keep theirs
NO_CAP_MISMATCH = ".param sw_mm_cmim=0"


def main():
    env = harness.environment()
    plan = harness.timing(env)
    cells = harness.netlist_with_c2(env, 0.0, "equal")
    span = 2 * WINDOW_CYCLES * harness.CLOCK_PERIOD

    # select C1, then C2, then raise C2 by 1% to refer the difference
    ends = [plan.core_first_window + span]
    sel_time = (int(ends[0] / harness.CLOCK_PERIOD) + 1) * harness.CLOCK_PERIOD + plan.ph1_offset
    ends.append(sel_time + plan.wait + SEL_TAIL + span)
    ends.append(ends[-1] + plan.settle(DCC * 1.3, GAIN_RESIDUAL) + span)
    wave = harness.simulate_core(env, "offset", cells, ends[-1] + 0.1e-6, [(sel_time, 1)],
                                 [(ends[1], 1 + harness.C2_UNITS * DCC)], extra=NO_CAP_MISMATCH,
                                 options=harness.FAST_OPTIONS)
    t = wave["time"]
    bias = wave["i(vcopy)"]
    results = harness.bias_windows(t, bias, ends, span, WINDOW_CYCLES)
    (_, i1), (_, i2), (_, i_plus) = results

    # The ring scales both currents by the same transfer, so (dI/I)/(dlnI/dlnC) of the
    # core equals (df/f)/alpha of the macro.
    gain = math.log(i_plus / i2) / math.log(1 + DCC)
    harness.emit("offset_pct", measure.offset_pct(i1, i2, gain))
    harness.emit("offset_signed_pct", measure.offset_signed_pct(i1, i2, gain))
    harness.emit("offset_gain", gain)
    harness.emit("settle_ppm", 1e6 * max(abs(last / first - 1) for first, last in results[:2]))


if __name__ == "__main__":
    harness.run_bench(main)
