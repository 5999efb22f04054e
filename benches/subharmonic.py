#!/usr/bin/env python3
# capmon subharmonic testbench

import math
from concurrent.futures import ThreadPoolExecutor

import harness
from harness import measure

CLOCK_HZ = 50e6
STEP = 0.0025
# a step of dC/C moves f by about 1.3 times as much
F_PER_C = 1.3
POINTS = 9
# load scale of the second free-running copy, for the slope of f against the ring's load
TRIAL_SCALE = 1.04
LOADS = [f"@c.xdut.xring.xc_{side}{stage}.c1[capacitance]" for stage in (1, 2, 3) for side in "ab"]


def retune_lines(scale):
    """Control lines that scale the ring's six load capacitors in this bench copy."""
    lines = []
    for index, element in enumerate(LOADS):
        lines.append(f"let ring_load_{index} = {element}")
        lines.append(f"alter {element} = ring_load_{index} * {scale:.9f}")
    return "\n".join(lines)


def nearest_subharmonic(frequency):
    below = math.floor(CLOCK_HZ / frequency)
    candidates = [n for n in (below, below + 1) if n >= 1]
    return min(candidates, key=lambda n: abs(CLOCK_HZ / n - frequency))


def main():
    env = harness.environment()
    cells = harness.netlist_with_c2(env, 0.0, "nominal")

    # run the ring free at its own load and at a trial load, side by side
    with ThreadPoolExecutor(2) as pool:
        own = pool.submit(harness.sweep, env, "subharmonic_own", cells, [0.0])
        trial = pool.submit(harness.sweep, env, "subharmonic_trial", cells, [0.0],
                            before=retune_lines(TRIAL_SCALE))
    [(f_own, _)] = own.result()
    [(f_trial, _)] = trial.result()
    slope = math.log(f_trial / f_own) / math.log(TRIAL_SCALE)
    if not slope < 0:
        raise harness.BenchError(f"ring frequency rose with its load (slope {slope:.3g})")

    # retune the copy so that dC/C = 0 falls on the nearest 50/N MHz
    divisor = nearest_subharmonic(f_own)
    target = CLOCK_HZ / divisor
    scale = math.exp(math.log(target / f_own) / slope)
    print(f"ring at {f_own / 1e6:.6f} MHz, d ln f/d ln C_load = {slope:.4f}; "
          f"retuned by a load scale of {scale:.5f} onto 50/{divisor} MHz", flush=True)

    # sweep C2 from -1% to +1% across the subharmonic
    fractions = [-STEP * (POINTS // 2) + STEP * k for k in range(POINTS)]
    step_wait = harness.timing(env).settle(STEP * F_PER_C)
    results = harness.sweep(env, "subharmonic", cells, fractions, step_wait=step_wait, count=1,
                            before=retune_lines(scale))
    frequencies = [frequency for frequency, _ in results]
    for k, (dcc, frequency) in enumerate(zip(fractions, frequencies)):
        offset = 1e6 * (frequency / target - 1)
        print(f"point {k}: dC/C = {100 * dcc:+.2f}%, f = {frequency / 1e6:.6f} MHz, "
              f"{offset:+.0f} ppm from 50/{divisor} MHz", flush=True)

    steps = measure.step_alphas(frequencies, [1 + dcc for dcc in fractions])
    harness.emit("subharmonic_divisor", divisor)
    harness.emit("f_centre_mhz", frequencies[POINTS // 2] / 1e6)
    harness.emit("alpha_step_min", min(steps))
    harness.emit("alpha_step_max", max(steps))
    harness.emit("alpha_spread_pct", measure.alpha_spread_pct(steps))


if __name__ == "__main__":
    harness.run_bench(main)
