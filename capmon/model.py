# Fits of the real-number model's parameters

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class FitError(ValueError):
    """The data cannot give the model's parameters."""


@dataclass
class BiasFit:
    i0: float     # A, bias current at c0
    n: float      # exponent of I against C + Cp
    cp: float     # F, parasitic capacitance on the switched plate
    c0: float     # F, capacitance at which i0 holds
    rms: float    # rms residual of ln I

    def current(self, c):
        return self.i0 * ((np.asarray(c, dtype=float) + self.cp) / (self.c0 + self.cp)) ** self.n

    def slope(self, c=None):
        """dln I/dln C at c, by default at c0."""
        c = self.c0 if c is None else c
        return self.n * c / (c + self.cp)


@dataclass
class RingFit:
    f0: float     # Hz, ring frequency at i0
    g: float      # exponent of f against I
    i0: float     # A
    rms: float    # rms residual of ln f

    def frequency(self, i):
        return self.f0 * (np.asarray(i, dtype=float) / self.i0) ** self.g


def _positive_series(name, values, count):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < count:
        raise FitError(f"{name} needs at least {count} points, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"{name} holds a value that is not positive and finite")
    return values


def _line(x, y):
    """Least-squares intercept, slope and rms residual of y against x."""
    design = np.column_stack([np.ones_like(x), x])
    (intercept, slope), *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = y - intercept - slope * x
    return float(intercept), float(slope), float(np.sqrt(np.mean(residual ** 2)))


def fit_bias(capacitance, current, c0, cp_max=None):
    """Fit I = I0 ((C + Cp)/(C0 + Cp))^n to currents at several capacitances.

    For each Cp the fit in ln I is linear, so Cp is found by a bounded search of the
    residual, from 0 to cp_max (two C0 by default).
    """
    c = _positive_series("capacitance", capacitance, 3)
    i = _positive_series("current", current, 3)
    if c.size != i.size:
        raise FitError(f"{c.size} capacitances and {i.size} currents")
    if np.ptp(c) <= 1e-3 * c0:
        raise FitError("capacitances too close together to fit")
    cp_max = 2 * c0 if cp_max is None else cp_max
    y = np.log(i)

    def solve(cp):
        x = np.log((c + cp) / (c0 + cp))
        return _line(x, y)

    # coarse grid, then golden-section refinement around the best point
    grid = np.linspace(0.0, cp_max, 201)
    errors = [solve(cp)[2] for cp in grid]
    best = int(np.argmin(errors))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if solve(a)[2] <= solve(b)[2]:
            high = b
        else:
            low = a
    cp = (low + high) / 2
    intercept, n, rms = solve(cp)
    if n <= 0:
        raise FitError(f"bias current falls with C (n = {n:.4g})")
    return BiasFit(i0=math.exp(intercept), n=n, cp=cp, c0=c0, rms=rms)


def fit_ring(current, frequency, i0):
    """Fit f = f0 (I/I0)^g to ring frequencies at several bias currents."""
    i = _positive_series("current", current, 2)
    f = _positive_series("frequency", frequency, 2)
    if i.size != f.size:
        raise FitError(f"{i.size} currents and {f.size} frequencies")
    if np.ptp(i) <= 1e-3 * i0:
        raise FitError("currents too close together to fit")
    intercept, g, rms = _line(np.log(i / i0), np.log(f))
    if g <= 0:
        raise FitError(f"ring frequency falls with its current (g = {g:.4g})")
    return RingFit(f0=math.exp(intercept), g=g, i0=i0, rms=rms)


def fit_lag(t, x, t_step, x_final, high=0.5, low=0.03):
    """Time constant of the tail of a step response toward x_final.

    The tail is the part after t_step where the distance to x_final lies between low
    and high shares of the step, and its logarithm is fitted by a line.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 4:
        raise FitError("a step response needs equal 1-D arrays of at least 4 points")
    before = t < t_step
    if not np.any(before):
        raise FitError("no point before the step")
    step = x_final - x[before][-1]
    if step == 0:
        raise FitError("the step has no height")
    after = ~before
    share = (x_final - x[after]) / step
    times = t[after]
    # the tail starts where the response last crosses into the band from above
    outside = np.nonzero(share > high)[0]
    first = outside[-1] + 1 if outside.size else 0
    stop = first
    while stop < share.size and share[stop] > low:
        stop += 1
    tail = np.arange(first, stop)
    if tail.size < 3:
        raise FitError(f"only {tail.size} points of the tail between {low} and {high} of the step")
    _, slope, _ = _line(times[tail], np.log(share[tail]))
    if slope >= 0:
        raise FitError("the step response does not decay")
    return -1.0 / slope


def rise_time(t, x, x_final, share=0.9):
    """Time after which x stays above share of x_final."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise FitError("a rise needs equal 1-D arrays of at least 2 points")
    below = np.nonzero(x < share * x_final)[0]
    if below.size == 0:
        return float(t[0])
    if below[-1] == t.size - 1:
        raise FitError(f"x never stays above {share} of its final value")
    return float(t[below[-1] + 1])


def dead_time(t_rise, tau, share=0.9):
    """Dead time of a lag that reaches share of its final value at t_rise."""
    return max(t_rise + tau * math.log(1 - share), 0.0)


MODEL_LINE = re.compile(r"^model: dcc ([+-]\d+\.\d+) f_hz (\S+)$")


def icarus_frequencies(root, params, dcc, folder):
    """Model frequencies at C2 of C0, C0 (1 + dcc) and C0 (1 - dcc) from one Icarus run.

    params is a parameter file as model/params holds, root the project's root.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FitError(f"{tool} is not installed")
    params = Path(params)
    if not params.is_file():
        raise FitError(f"no parameter file {params}")
    source = Path(root) / "model"
    binary = Path(folder) / f"{params.stem}_{dcc:.4f}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", f"-DCAPMON_PARAMS=\"{params}\"",
                            f"-Pcapmon_model_tb.DCC={dcc}", "-o", str(binary),
                            str(source / "capmon_model.sv"), str(source / "capmon_model_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise FitError(f"iverilog failed on the model:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    found = {}
    for line in run.stdout.splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            found[round(float(match.group(1)), 6)] = float(match.group(2))
    wanted = [0.0, round(dcc, 6), round(-dcc, 6)]
    if run.returncode != 0 or "model: done" not in run.stdout or any(key not in found for key in wanted):
        raise FitError(f"Icarus run of the model gave no frequencies:\n{run.stdout}{run.stderr}")
    return [found[key] for key in wanted]
