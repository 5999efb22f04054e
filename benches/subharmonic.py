# capmon sweep across the nearest subharmonic of the clock

import math
from concurrent.futures import ThreadPoolExecutor

import harness
from harness import measure

CLOCK_HZ = 1 / harness.CLOCK_PERIOD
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


def run(env, cells):
    """Sweep C2 across the nearest 50/N MHz in a retuned copy and return its figures by name."""
    # Run the ring free at its own load and at a trial load, side by side. They only place
    # the retuned ring, which the sweep's 1.3% span of f forgives by far, so they run at the
    # faster settings.
    with ThreadPoolExecutor(2) as pool:
        own = pool.submit(harness.sweep, env, "subharmonic_own", cells, [0.0],
                          options=harness.FAST_OPTIONS)
        trial = pool.submit(harness.sweep, env, "subharmonic_trial", cells, [0.0],
                            before=retune_lines(TRIAL_SCALE), options=harness.FAST_OPTIONS)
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

    # Sweep C2 from -1% to +1% across the subharmonic, in two halves side by side that both
    # hold the middle point, so that every step lies within one transient.
    fractions = [-STEP * (POINTS // 2) + STEP * k for k in range(POINTS)]
    step_wait = harness.timing(env).settle(STEP * F_PER_C, harness.Timing.SWEEP_RESIDUAL)
    middle = POINTS // 2
    halves = [fractions[:middle + 1], fractions[middle:]]
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(harness.sweep, env, f"subharmonic_{part}", cells, half,
                            step_wait=step_wait, count=1, before=retune_lines(scale))
                for part, half in zip(("low", "high"), halves)]
    results = [run.result() for run in runs]

    steps = []
    for half, result in zip(halves, results):
        frequencies = [frequency for frequency, _ in result]
        steps.extend(measure.step_alphas(frequencies, [1 + dcc for dcc in half]))
        for dcc, frequency in zip(half, frequencies):
            offset = 1e6 * (frequency / target - 1)
            print(f"dC/C = {100 * dcc:+.2f}%: f = {frequency / 1e6:.6f} MHz, "
                  f"{offset:+.0f} ppm from 50/{divisor} MHz", flush=True)
    centre = results[1][0][0]
    print(f"middle point differs by {1e6 * (centre / results[0][-1][0] - 1):+.1f} ppm between "
          f"the halves", flush=True)
    return {"subharmonic_divisor": divisor, "subharmonic_centre_mhz": centre / 1e6,
            "subharmonic_step_min": min(steps), "subharmonic_step_max": max(steps),
            "subharmonic_spread_pct": measure.alpha_spread_pct(steps)}
