#!/usr/bin/env python3
# capmon equal-pair offset testbench

import math
from dataclasses import dataclass

import harness
from harness import measure

DCC = 0.01
WINDOW_CYCLES = 25
# The gain only scales the offset, so 1e-4 left of its 1.3% step moves the figure by under 1%.
GAIN_RESIDUAL = 1e-4

# capacitor mismatch off, transistors keep theirs
NO_CAP_MISMATCH = ".param sw_mm_cmim=0"


@dataclass(frozen=True)
class OperatingPoint:
    vdd: float
    temp: float
    cap: str
    conductance: float
    vbp: float
    vbn: float
    s: float
    tau: float
    remainder: float


# Operating point of the extracted core with C1 selected, as the first window of the nominal
# run at each corner printed it when started from the supply ramp (signoff sim
# signoff/capmon.toml offset --corner CORNER --samples 0). The conductance is i(vcopy) over
# VDD - S. tau and remainder are the slowest tail of the bias current after an
# operating-point start and the largest remainder 1 us after it, read from copies of the
# deck with C1 selected throughout, over the nominal run and samples 1 to 13 at tt, 1 to 5
# at ss_cold and 1 to 3 at ff_hot.
OPERATING_POINTS = {
    "tt": OperatingPoint(1.8, 27, "typ", 3.3815e-6, 1.0869, 0.7212, 1.6687, 0.37e-6, 1531e-6),
    "ss_cold": OperatingPoint(1.62, -40, "high", 3.7821e-6, 0.7580, 0.7576, 1.5191, 0.33e-6, 173e-6),
    "ff_hot": OperatingPoint(1.98, 85, "low", 3.0015e-6, 1.4186, 0.6811, 1.8271, 0.40e-6, 2926e-6),
}
# The feed stands in for the switched capacitor while the operating point is solved, and
# the samples measured started within 2.3% of their own current. It is off from the first
# time step on. The nodeset keeps the solution off the high-current one that sample 3 at tt
# found without it.
START_FEED = """bstart vdd xcore.s i = {point.conductance:.5g} * (v(vdd) - v(xcore.s)) * (time > 0 ? 0 : 1)
.nodeset v(vbp)={point.vbp} v(vbn)={point.vbn} v(xcore.s)={point.s}"""
REMAINDER_TIME = 1e-6
# The equal pair's SEL edge kicks the bias current by about 0.4% with the drawn clock
# generator, and its tail outlasts the wait for a 2% step: 1 us more left 21.7 ppm between
# the window halves at tt, and 2 us more 11.4 ppm.
SEL_TAIL = 2.0e-6
# twice the largest remainder seen, for samples beyond those measured
REMAINDER_MARGIN = 2
# A start that went wrong, such as a solution off the operating point, drifts by 1000 ppm
# or more over the first window pair, and the run is then repeated from the supply ramp.
# reltol 1e-3 alone moved single samples by up to 40 ppm there.
START_DRIFT = 200e-6

SAVE = "v(vdd) v(xcore.s) v(vbp) v(vbn)"


def operating_point(env):
    """Start values for the corner, or None where the supply ramp must start the run."""
    point = OPERATING_POINTS.get(env["corner"])
    if point is None:
        return None
    same = (abs(env["vdd"] - point.vdd) < 1e-6 and abs(env["temp"] - point.temp) < 1e-6
            and env["cap"] == point.cap)
    return point if same else None


def first_window(point, plan):
    """Start of the first window, once the start's remainder is below the harness residual."""
    if point is None:
        return plan.core_first_window
    left = REMAINDER_MARGIN * point.remainder / plan.RESIDUAL
    return REMAINDER_TIME + point.tau * math.log(left)


def run_offset(env, cells, point):
    """One transient from the given start, as the (first, last) window pair at each end."""
    plan = harness.timing(env)
    span = 2 * WINDOW_CYCLES * harness.CLOCK_PERIOD
    extra = NO_CAP_MISMATCH if point is None else NO_CAP_MISMATCH + "\n" + START_FEED.format(point=point)

    # select C1, then C2, then raise C2 by 1% to refer the difference
    if point is None:
        ends = [plan.core_first_window + span]
        sel_time = (int(ends[0] / harness.CLOCK_PERIOD) + 1) * harness.CLOCK_PERIOD + plan.ph1_offset
    else:
        # Start the windows on a clock edge, as the ramp start does. A window edge 0.4 ns
        # later, inside a switching spike, moved the nominal tt window pair by 56 ppm.
        cycles = math.ceil(first_window(point, plan) / harness.CLOCK_PERIOD) + 2 * WINDOW_CYCLES
        ends = [cycles * harness.CLOCK_PERIOD]
        sel_time = ends[0] + plan.ph1_offset
    ends.append(sel_time + plan.wait + SEL_TAIL + span)
    ends.append(ends[-1] + plan.settle(DCC * 1.3, GAIN_RESIDUAL) + span)
    wave = harness.simulate_core(env, "offset", cells, ends[-1] + 0.1e-6, [(sel_time, 1)],
                                 [(ends[1], 1 + harness.C2_UNITS * DCC)], extra=extra, save=SAVE,
                                 options=harness.FAST_OPTIONS, ramp=point is None)
    t = wave["time"]

    # operating point with C1 selected
    means = {name: harness.cycle_mean(t, wave[name], ends[0] - span, 2 * WINDOW_CYCLES)
             for name in ("i(vcopy)", "v(vdd)", "v(xcore.s)", "v(vbp)", "v(vbn)")}
    conductance = means["i(vcopy)"] / (means["v(vdd)"] - means["v(xcore.s)"])
    print("operating point over the first window: " + ", ".join(f"{name} {value:.7g}"
          for name, value in means.items()) + f", conductance {conductance:.5g} S", flush=True)
    return harness.bias_windows(t, wave["i(vcopy)"], ends, span, WINDOW_CYCLES)


def main():
    env = harness.environment()
    cells = harness.netlist_with_c2(env, 0.0, "equal")
    point = operating_point(env)
    if point is None:
        print(f"start from the supply ramp: {env['corner']} at {env['vdd']} V, {env['temp']} C "
              f"and capacitance {env['cap']} has no operating point", flush=True)
    results = run_offset(env, cells, point)

    # repeat from the ramp when the start had not settled
    first, last = results[0]
    if point is not None and abs(last / first - 1) > START_DRIFT:
        print(f"the operating-point start drifted {1e6 * abs(last / first - 1):.1f} ppm over the "
              f"first window pair, so the run is repeated from the supply ramp", flush=True)
        results = run_offset(env, cells, None)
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
