#!/usr/bin/env python3
# capmon time-step testbench

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import harness
from harness import measure

WINDOW_PERIODS = 20
WINDOWS = 4

# tight settings that every other setting is compared with
REFERENCE = ("reltol=1e-4 chgtol=1e-16 klu", "0.05n")

# one knob at a time from the first cut's settings, for the study only
FIRST_CUT = ("reltol=1e-3 chgtol=3e-16 klu", "0.2n")
STUDY = {
    "first_cut": FIRST_CUT,
    "reltol_3e-4": ("reltol=3e-4 chgtol=3e-16 klu", "0.2n"),
    "reltol_1e-4": ("reltol=1e-4 chgtol=3e-16 klu", "0.2n"),
    "chgtol_1e-16": ("reltol=1e-3 chgtol=1e-16 klu", "0.2n"),
    "step_0.1n": ("reltol=1e-3 chgtol=3e-16 klu", "0.1n"),
    "step_0.05n": ("reltol=1e-3 chgtol=3e-16 klu", "0.05n"),
    "gear": ("reltol=1e-3 chgtol=3e-16 klu method=gear", "0.2n"),
    "trtol_1": ("reltol=1e-3 chgtol=3e-16 klu trtol=1", "0.2n"),
    "reference": REFERENCE,
}
# checks the reference itself, at tt only
REFERENCE_FINE = ("reltol=1e-4 chgtol=1e-16 klu", "0.025n")


def settled_record(env, cells, name, options, maxstep):
    """Window means, per-period scatter and CPU cost of one settled record with C2 selected."""
    plan = harness.timing(env)
    sel_time = 10 * harness.CLOCK_PERIOD + plan.ph1_offset
    tstop = plan.first_window + plan.windows(WINDOW_PERIODS, WINDOWS)
    wave = harness.simulate(env, name, cells, tstop, sel_edges=[(sel_time, 1)], options=options,
                            maxstep=maxstep)
    t, v = wave["time"], wave["v(pad)"]
    level = harness.threshold(env)
    windows = measure.window_frequencies(t, v, level, plan.first_window, WINDOW_PERIODS, fit=True)
    long_windows = measure.window_frequencies(t, v, level, plan.first_window, 2 * WINDOW_PERIODS,
                                              fit=True)
    t_k, f_k = measure.period_frequency(t, v, level)
    settled = f_k[t_k > plan.first_window]
    scatter = 1e6 * float(np.std(settled / settled.mean()))
    cpu_per_us = harness.CPU_SECONDS[name] / (1e6 * (tstop + harness.TAIL))
    return {"windows": windows, "long": long_windows, "scatter_ppm": scatter,
            "cpu_per_us": cpu_per_us}


def difference_ppm(record, reference, key):
    count = min(len(record[key]), len(reference[key]))
    ratios = np.asarray(record[key][:count]) / np.asarray(reference[key][:count])
    return 1e6 * float(np.max(np.abs(ratios - 1)))


def run_all(env, cells, settings, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        futures = {name: pool.submit(settled_record, env, cells, f"timestep_{name}", *setting)
                   for name, setting in settings.items()}
    return {name: future.result() for name, future in futures.items()}


def study(env, cells, jobs):
    """Compare every knob of the study with the reference and print one table row each."""
    settings = dict(STUDY)
    if env["corner"] == "tt":
        settings["reference_fine"] = REFERENCE_FINE
    records = run_all(env, cells, settings, jobs)
    reference = records["reference"]
    print(f"{'setting':<16} {'options':<44} {'max step':>8} {'CPU s/us':>9} {'period rms ppm':>15} "
          f"{'20-period wander ppm':>21} {'20-period vs ref ppm':>21} {'40-period vs ref ppm':>21}")
    for name, record in records.items():
        options, maxstep = settings[name]
        wander = 1e6 * (max(record["windows"]) / min(record["windows"]) - 1)
        print(f"{name:<16} {options:<44} {maxstep:>8} {record['cpu_per_us']:9.1f} "
              f"{record['scatter_ppm']:15.0f} {wander:21.0f} "
              f"{difference_ppm(record, reference, 'windows'):21.1f} "
              f"{difference_ppm(record, reference, 'long'):21.1f}", flush=True)


def main():
    env = harness.environment()
    cells = harness.netlist_with_c2(env, 0.0, "nominal")
    study(env, cells, int(os.environ.get("CAPMON_JOBS", "1")))


if __name__ == "__main__":
    harness.run_bench(main)
