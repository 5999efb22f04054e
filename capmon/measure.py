# Ring frequency figures

import math

import numpy as np

from capmon.wave import WaveformError


class NeverSettled(ValueError):
    """The ring frequency was outside the band at the end of the record."""

    def __init__(self, last_time, last_frequency, f_final, tolerance):
        self.last_time = last_time
        self.last_frequency = last_frequency
        self.f_final = f_final
        self.tolerance = tolerance
        super().__init__(
            f"ring never settled: last period ends at {last_time:.6g} s at "
            f"{last_frequency:.6g} Hz, outside {100 * tolerance:g}% of {f_final:.6g} Hz")


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise WaveformError(f"a waveform needs at least 2 samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time is not strictly increasing")
    return t, v


def _series(t_k, f_k):
    t_k = np.asarray(t_k, dtype=float)
    f_k = np.asarray(f_k, dtype=float)
    if t_k.ndim != 1 or t_k.shape != f_k.shape or t_k.size == 0:
        raise WaveformError(
            f"period times and frequencies must be equal, non-empty 1-D arrays "
            f"({t_k.shape} and {f_k.shape})")
    if not (np.all(np.isfinite(t_k)) and np.all(np.isfinite(f_k))):
        raise WaveformError("period series holds NaN or infinite values")
    return t_k, f_k


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")


def crossings(t, v, threshold, edge="rising"):
    """Times at which v crosses threshold, interpolated linearly between samples.

    A rising crossing is counted between samples with v[i] < threshold <= v[i+1],
    a falling one between v[i] > threshold >= v[i+1].
    """
    t, v = _trace(t, v)
    if edge == "rising":
        hits = np.flatnonzero((v[:-1] < threshold) & (v[1:] >= threshold))
    elif edge == "falling":
        hits = np.flatnonzero((v[:-1] > threshold) & (v[1:] <= threshold))
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', got {edge!r}")
    t0, t1 = t[hits], t[hits + 1]
    v0, v1 = v[hits], v[hits + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def _window(t, start, stop):
    if stop is None:
        stop = t[-1]
    if not t[0] <= start < stop <= t[-1]:
        raise WaveformError(
            f"window [{start:.6g}, {stop:.6g}] s does not lie inside the record "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return stop


def _fitted(edges):
    """Frequency from a least-squares line through crossing time against index.

    Every crossing counts, so timing jitter that repeats with the 50 MHz clock
    (ripple, supply kicks) averages out far better than in (n - 1)/(t_last - t_first),
    which rests on the two end crossings alone.
    """
    index = np.arange(edges.size, dtype=float)
    slope = np.polyfit(index, edges - edges[0], 1)[0]
    return 1.0 / slope


def mean_frequency(t, v, threshold, start, stop=None, min_periods=20, fit=False):
    """Mean frequency over the rising crossings inside [start, stop].

    With fit=True the frequency comes from a least-squares line through every crossing.
    """
    t, v = _trace(t, v)
    stop = _window(t, start, stop)
    edges = crossings(t, v, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    periods = edges.size - 1
    if periods < max(min_periods, 1):
        raise WaveformError(
            f"record too short: {max(periods, 0)} full periods in "
            f"[{start:.6g}, {stop:.6g}] s, at least {min_periods} needed")
    if fit:
        return _fitted(edges)
    return periods / (edges[-1] - edges[0])


def period_frequency(t, v, threshold, edge="rising"):
    """Per-period frequency as (t_k, f_k), t_k being the end of each period."""
    edges = crossings(t, v, threshold, edge)
    if edges.size < 2:
        raise WaveformError(
            f"record too short: {edges.size} {edge} crossings of {threshold:g}, "
            f"at least 2 needed for one period")
    return edges[1:], 1.0 / np.diff(edges)


def window_frequencies(t, v, threshold, start, window_periods=20, stop=None, fit=False):
    """Mean frequencies of consecutive windows of window_periods periods.

    The windows start at the first rising crossing at or after start and
    share their boundary crossings. An incomplete last window is dropped.
    With fit=True each window's frequency comes from a least-squares line
    through its window_periods + 1 crossings.
    """
    if window_periods < 1:
        raise ValueError(f"window_periods must be at least 1, got {window_periods}")
    t, v = _trace(t, v)
    stop = _window(t, start, stop)
    edges = crossings(t, v, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    count = (edges.size - 1) // window_periods if edges.size else 0
    if count < 2:
        raise WaveformError(
            f"record too short: {max(edges.size - 1, 0)} periods after {start:.6g} s "
            f"fill {count} windows of {window_periods}, at least 2 needed")
    if fit:
        return np.array([_fitted(edges[k * window_periods:(k + 1) * window_periods + 1])
                         for k in range(count)])
    bounds = edges[::window_periods][: count + 1]
    return window_periods / np.diff(bounds)


def settled(values, tolerance=2e-5):
    """True when the last two window means agree within tolerance (relative)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"settled needs at least 2 window means, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("window means hold NaN or infinite values")
    last, previous = values[-1], values[-2]
    if last == 0:
        raise ValueError("last window mean is zero")
    return bool(abs(last - previous) <= tolerance * abs(last))


def select_alpha(f1, f2, dcc):
    """Sensitivity ((f2 - f1)/f1)/dcc read through the select sequence."""
    _positive("f1", f1)
    if not math.isfinite(f2):
        raise ValueError(f"f2 must be finite, got {f2!r}")
    if not math.isfinite(dcc) or dcc == 0:
        raise ValueError(f"dcc must be finite and non-zero, got {dcc!r}")
    return ((f2 - f1) / f1) / dcc


def alpha(f0, f, dcc):
    """Sensitivity ((f - f0)/f0)/dcc for a resized capacitor."""
    return select_alpha(f0, f, dcc)


def step_alphas(freqs, caps):
    """Step sensitivities ln(f[k+1]/f[k]) / ln(C[k+1]/C[k])."""
    freqs = np.asarray(freqs, dtype=float)
    caps = np.asarray(caps, dtype=float)
    if freqs.ndim != 1 or freqs.shape != caps.shape or freqs.size < 2:
        raise ValueError(
            f"freqs and caps must be equal 1-D arrays of at least 2 points "
            f"({freqs.shape} and {caps.shape})")
    if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise ValueError("every frequency must be positive and finite")
    if not (np.all(np.isfinite(caps)) and np.all(caps > 0)):
        raise ValueError("every capacitance must be positive and finite")
    steps = np.diff(np.log(caps))
    if np.any(steps == 0):
        index = int(np.argmax(steps == 0))
        raise ValueError(f"caps {index} and {index + 1} are equal, the step has no size")
    return np.diff(np.log(freqs)) / steps


def alpha_spread_pct(values):
    """Spread 100 (max - min)/mean of a set of sensitivities."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"a spread needs at least 2 values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinite entries")
    mean = values.mean()
    if mean == 0:
        raise ValueError("mean of the values is zero, the spread is undefined")
    return 100.0 * (values.max() - values.min()) / abs(mean)


def overshoot_pct(t_k, f_k, t_step, settle_start, before_periods=20, min_after_periods=10):
    """Overshoot of the per-period frequency after a step, in % of the step.

    f_before is the mean of the last before_periods periods that end at or
    before t_step. f_after is the mean of every period that ends at or after
    settle_start, of which there must be at least min_after_periods. The
    excursion is the largest distance of f_k past f_after, in the direction
    of the step, over the periods that end after t_step.
    """
    t_k, f_k = _series(t_k, f_k)
    if before_periods < 1 or min_after_periods < 1:
        raise ValueError("before_periods and min_after_periods must be at least 1")
    if not settle_start > t_step:
        raise ValueError(
            f"settle_start ({settle_start:.6g} s) must come after t_step ({t_step:.6g} s)")

    # Average both plateaus
    before = f_k[t_k <= t_step]
    if before.size < before_periods:
        raise WaveformError(
            f"only {before.size} periods end before the step at {t_step:.6g} s, "
            f"{before_periods} needed")
    after = f_k[t_k >= settle_start]
    if after.size < min_after_periods:
        raise WaveformError(
            f"only {after.size} periods end after {settle_start:.6g} s, "
            f"{min_after_periods} needed")
    f_before = before[-before_periods:].mean()
    f_after = after.mean()

    # Measure the excursion past the final value
    step = f_after - f_before
    if abs(step) <= 1e-9 * abs(f_before):
        raise ValueError(
            f"step has zero size ({f_before:.9g} Hz before, {f_after:.9g} Hz after)")
    direction = 1.0 if step > 0 else -1.0
    excursion = np.max(direction * (f_k[t_k > t_step] - f_after))
    return 100.0 * max(excursion, 0.0) / abs(step)


def step_time_constant(t_k, f_k, t_step, settle_start, before_periods=20, smooth=3):
    """Time from t_step until the per-period frequency has made 1 - 1/e of its step.

    The plateaus are taken as in overshoot_pct. The response is a centred moving mean of
    smooth periods, so that single-period jitter cannot cross the level early, and the
    crossing is interpolated linearly between period end times.
    """
    t_k, f_k = _series(t_k, f_k)
    if smooth < 1 or before_periods < 1:
        raise ValueError("smooth and before_periods must be at least 1")
    if not settle_start > t_step:
        raise ValueError(
            f"settle_start ({settle_start:.6g} s) must come after t_step ({t_step:.6g} s)")

    # Average both plateaus
    before = f_k[t_k <= t_step]
    if before.size < before_periods:
        raise WaveformError(
            f"only {before.size} periods end before the step at {t_step:.6g} s, "
            f"{before_periods} needed")
    after = f_k[t_k >= settle_start]
    if after.size < smooth:
        raise WaveformError(f"only {after.size} periods end after {settle_start:.6g} s")
    f_before = before[-before_periods:].mean()
    step = after.mean() - f_before
    if abs(step) <= 1e-9 * abs(f_before):
        raise ValueError(f"step has zero size ({f_before:.9g} Hz before and after)")

    # Find the first smoothed period past the level
    later = t_k > t_step
    response = (f_k[later] - f_before) / step
    kernel = np.ones(smooth) / smooth
    smoothed = np.convolve(response, kernel, mode="valid")
    times = np.convolve(t_k[later], kernel, mode="valid")
    level = 1.0 - math.exp(-1.0)
    above = np.flatnonzero(smoothed >= level)
    if not above.size:
        raise WaveformError(f"the response never reaches {level:.3f} of the step")
    k = above[0]
    if k == 0:
        return max(0.0, float(times[0] - t_step))
    share = (level - smoothed[k - 1]) / (smoothed[k] - smoothed[k - 1])
    return float(times[k - 1] + share * (times[k] - times[k - 1]) - t_step)


def t90(t_k, f_k, t_ref, f_final, tolerance=0.10):
    """Time from t_ref until the per-period frequency stays within tolerance of f_final.

    The settling instant is the end time of the first period of the final
    in-band stretch, that is t_k of the first in-band sample after the last
    out-of-band one (or t_k[0] when no period is out of band). A settling
    instant at or before t_ref reads 0.
    """
    t_k, f_k = _series(t_k, f_k)
    _positive("f_final", f_final)
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must lie between 0 and 1, got {tolerance!r}")
    if t_ref > t_k[-1]:
        raise WaveformError(
            f"t_ref ({t_ref:.6g} s) lies after the last period ({t_k[-1]:.6g} s)")

    inside = np.abs(f_k - f_final) <= tolerance * f_final
    if not inside[-1]:
        raise NeverSettled(float(t_k[-1]), float(f_k[-1]), f_final, tolerance)

    # Find the start of the final in-band stretch
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    return max(0.0, float(t_k[first] - t_ref))


def offset_signed_pct(f1, f2, alpha):
    """Offset referred to dC/C, 100 ((f2 - f1)/f1)/alpha, keeping the sign."""
    _positive("f1", f1)
    if not math.isfinite(f2):
        raise ValueError(f"f2 must be finite, got {f2!r}")
    if not (math.isfinite(alpha) and alpha > 0):
        raise ValueError(f"alpha must be positive, got {alpha!r}")
    return 100.0 * ((f2 - f1) / f1) / alpha


def offset_pct(f1, f2, alpha):
    """Offset referred to dC/C, 100 |(f2 - f1)/f1|/alpha."""
    return abs(offset_signed_pct(f1, f2, alpha))
