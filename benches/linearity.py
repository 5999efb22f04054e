#!/usr/bin/env python3
# capmon linearity testbench

from concurrent.futures import ThreadPoolExecutor

import harness
import subharmonic
from harness import measure

STEP = 0.0025
POINTS = 17
# a step of dC/C moves f by about 1.3 times as much
F_PER_C = 1.3


def main():
    env = harness.environment()
    fractions = [-0.02 + STEP * k for k in range(POINTS)]
    cells = harness.netlist_with_c2(env, 0.0, "nominal")
    step_wait = harness.timing(env).settle(STEP * F_PER_C, harness.Timing.SWEEP_RESIDUAL)

    # Run the lower and upper halves side by side, each in one transient with C2 selected.
    # The middle point is simulated in both, and every step lies within one transient.
    # The sweep across the nearest subharmonic runs beside them, because signoff starts the
    # testbenches of the project's own rows last, and it is the longest chain of runs.
    middle = POINTS // 2
    halves = [fractions[:middle + 1], fractions[middle:]]
    with ThreadPoolExecutor(3) as pool:
        retuned = pool.submit(subharmonic.run, env, cells)
        runs = [pool.submit(harness.sweep, env, f"linearity_{part}", cells, half, step_wait=step_wait,
                            count=1)
                for part, half in zip(("low", "high"), halves)]
        results = [run.result() for run in runs]
        retuned_figures = retuned.result()

    steps = []
    for half, result in zip(halves, results):
        frequencies = [frequency for frequency, _ in result]
        steps.extend(measure.step_alphas(frequencies, [1 + dcc for dcc in half]))
        for k, (dcc, (frequency, settle)) in enumerate(zip(half, result)):
            agreement = f"windows agree to {1e6 * settle:.1f} ppm" if k == 0 else "one window"
            print(f"dC/C = {100 * dcc:+.2f}%: f = {frequency / 1e6:.6f} MHz, {agreement}", flush=True)
    middle_change = results[1][0][0] / results[0][-1][0] - 1
    print(f"middle point differs by {1e6 * middle_change:+.1f} ppm between the halves", flush=True)

    harness.emit("alpha_spread_pct", measure.alpha_spread_pct(steps))
    harness.emit("alpha_step_min", min(steps))
    harness.emit("alpha_step_max", max(steps))
    harness.emit("settle_ppm", 1e6 * max(results[0][0][1], results[1][0][1]))
    for name, value in retuned_figures.items():
        harness.emit(name, value)


if __name__ == "__main__":
    harness.run_bench(main)
