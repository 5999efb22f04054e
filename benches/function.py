#!/usr/bin/env python3
# capmon function testbench

from concurrent.futures import ThreadPoolExecutor

import harness
from harness import measure

DCC = 0.02
WINDOW_PERIODS = 20
RAMP_US = 1.0


def run(env, name, cells, sel_offset, options=harness.SETTLE_OPTIONS):
    timing = harness.timing(env)
    sel_time = timing.first_sel(sel_offset)
    tstop = sel_time + timing.wait + timing.windows(WINDOW_PERIODS)
    wave = harness.simulate(env, name, cells, tstop, ramp_us=RAMP_US,
                            sel_edges=[(sel_time, 1)], options=options)
    t, v = wave["time"], wave["v(pad)"]
    level = harness.threshold(env)

    # f1 and f2 each from the last of two windows that must agree
    before = measure.window_frequencies(t, v, level, timing.first_window, WINDOW_PERIODS, stop=sel_time, fit=True)
    after = measure.window_frequencies(t, v, level, sel_time + timing.wait, WINDOW_PERIODS, fit=True)
    t_k, f_k = measure.period_frequency(t, v, level)
    overshoot = measure.overshoot_pct(t_k, f_k, sel_time, sel_time + timing.wait)
    tau = measure.step_time_constant(t_k, f_k, sel_time, sel_time + timing.wait)
    return before, after, overshoot, tau


def main():
    env = harness.environment()
    cells = harness.netlist_with_c2(env, DCC, "c2_plus2")
    timing = harness.timing(env)

    # Run the select edge in PH1 and in PH2 side by side, and at tt the PH1 run once more at
    # reltol 1e-5 and the same maximum step for the time-step row. A copy of the testbench
    # that already runs at another setting (make numerical-error) leaves that run out, and
    # a locked corner moved to another temperature, where only alpha_select is judged,
    # leaves out the PH2 run.
    reference = env["corner"] == "tt" and not harness.SETTING
    both_phases = not harness.moved_corner(env)
    with ThreadPoolExecutor(1 + both_phases + reference) as pool:
        ph1 = pool.submit(run, env, "function_ph1", cells, timing.ph1_offset)
        if both_phases:
            ph2 = pool.submit(run, env, "function_ph2", cells, timing.ph2_offset)
        if reference:
            converged = pool.submit(run, env, "function_ph1_reference", cells, timing.ph1_offset,
                                    harness.REFERENCE_OPTIONS)
    before, after, overshoot, tau = ph1.result()

    f1, f2 = before[-1], after[-1]
    harness.emit("f1_mhz", f1 / 1e6)
    harness.emit("f2_mhz", f2 / 1e6)
    harness.emit("alpha_select", measure.select_alpha(f1, f2, DCC))
    harness.emit("overshoot_pct", overshoot)
    harness.emit("loop_tau_us", tau * 1e6)
    harness.emit("settle_ppm", 1e6 * max(abs(before[-1] / before[-2] - 1), abs(after[-1] / after[-2] - 1)))
    if both_phases:
        _, after_ph2, _, _ = ph2.result()
        harness.emit("sel_phase_ppm", 1e6 * abs(after_ph2[-1] / f2 - 1))

    # compare every window of f1 and f2 with the same window at reltol 1e-5
    if reference:
        before_ref, after_ref, _, _ = converged.result()
        pairs = list(zip(before, before_ref)) + list(zip(after, after_ref))
        harness.emit("f_reference_mhz", before_ref[-1] / 1e6)
        harness.emit("alpha_select_reference", measure.select_alpha(before_ref[-1], after_ref[-1], DCC))
        harness.emit("timestep_ppm", 1e6 * max(abs(usual / best - 1) for usual, best in pairs))


if __name__ == "__main__":
    harness.run_bench(main)
