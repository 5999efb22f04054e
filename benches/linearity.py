#!/usr/bin/env python3
# capmon linearity testbench


import harness
from harness import measure

STEP = 0.0025
POINTS = 17
# a 0.25% step settles to a few ppm of f within six loop time constants
STEP_WAIT = 2.5e-6


def main():
    env = harness.environment()
    fractions = [-0.02 + STEP * k for k in range(POINTS)]

    # run every point with C2 selected, in one transient
    cells = harness.netlist_with_c2(env, 0.0, "nominal")
    results = harness.sweep(env, "linearity", cells, fractions, step_wait=STEP_WAIT, count=1)
    frequencies = [frequency for frequency, _ in results]
    for k, (dcc, (frequency, settle)) in enumerate(zip(fractions, results)):
        agreement = f"windows agree to {1e6 * settle:.1f} ppm" if k == 0 else "one window"
        print(f"point {k}: dC/C = {100 * dcc:+.2f}%, f = {frequency / 1e6:.6f} MHz, {agreement}",
              flush=True)

    # step sensitivity on the capacitances applied
    capacitances = [1 + dcc for dcc in fractions]
    steps = measure.step_alphas(frequencies, capacitances)
    harness.emit("alpha_spread_pct", measure.alpha_spread_pct(steps))
    harness.emit("alpha_step_min", min(steps))
    harness.emit("alpha_step_max", max(steps))
    harness.emit("settle_ppm", 1e6 * results[0][1])


if __name__ == "__main__":
    harness.run_bench(main)
