# Tests of the ring measurements

import math

import numpy as np
import pytest

from capmon import measure
from capmon.measure import NeverSettled
from capmon.wave import WaveformError

F_RING = 12.3456e6


def ring(synth, frequency=F_RING, stop=4e-6, per_period=30):
    t = synth.uneven_time(stop, 1.0 / (frequency * per_period))
    return t, synth.trapezoid(frequency * t)


def stepped_ring(synth, first, second, periods=20):
    """Ring at `first` for `periods` periods, then at `second`, switched at a crossing."""
    switch = (periods + 0.1) / first

    def profile(t):
        return np.where(t < switch, first, second)

    stop = switch + (periods + 0.5) / second
    t = synth.uneven_time(stop, 1.0 / (max(first, second) * 30))

    # Put a sample on the switch so no interpolation spans the kink in phase
    t = np.union1d(t, [switch])
    phase = np.where(t < switch, first * t, first * switch + second * (t - switch))
    return t, synth.trapezoid(phase), switch, profile


# Crossings

def test_crossings_rising_and_falling(synth):
    t, v = ring(synth)
    rising = measure.crossings(t, v, 0.9)
    falling = measure.crossings(t, v, 0.9, edge="falling")
    cycles = np.arange(rising.size)
    np.testing.assert_allclose(rising, (cycles + 0.1) / F_RING, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling, (np.arange(falling.size) + 0.6) / F_RING, rtol=0, atol=1e-15)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 2.5, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 1.0), [1.5])
    np.testing.assert_allclose(measure.crossings(t, v, 1.0, "falling"), [3.6])


def test_crossings_count_a_sample_on_the_threshold_once():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    np.testing.assert_array_equal(measure.crossings(t, v, 1.0), [1.0])
    np.testing.assert_array_equal(measure.crossings(t, v, 1.0, "falling"), [3.0])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0, 1], [0, 1], 0.5, edge="both")
    with pytest.raises(WaveformError, match="strictly increasing"):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(WaveformError, match="NaN"):
        measure.crossings([0, 1, 2], [0, math.nan, 0], 0.5)
    with pytest.raises(WaveformError, match="shape"):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# Mean frequency

def test_mean_frequency_of_trapezoid(synth):
    t, v = ring(synth)
    frequency = measure.mean_frequency(t, v, 0.9, 1e-6)
    assert frequency == pytest.approx(F_RING, rel=1e-9)


def test_mean_frequency_of_coarse_sine(synth):
    frequency = 7.77e6
    t = synth.uneven_time(400 / frequency, 1.0 / (frequency * 32))
    v = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t)
    measured = measure.mean_frequency(t, v, 0.9, 0.0)
    assert measured == pytest.approx(frequency, rel=1e-6)


def test_mean_frequency_reads_its_own_window(synth):
    t, v, switch, _ = stepped_ring(synth, 10e6, 11e6, periods=40)
    early = measure.mean_frequency(t, v, 0.9, 0.0, switch)
    late = measure.mean_frequency(t, v, 0.9, switch + 0.05e-6)
    assert early == pytest.approx(10e6, rel=1e-9)
    assert late == pytest.approx(11e6, rel=1e-9)


def test_mean_frequency_too_short(synth):
    t, v = ring(synth, stop=1.5e-6)
    with pytest.raises(WaveformError, match="too short: 18 full periods"):
        measure.mean_frequency(t, v, 0.9, 0.0)
    assert measure.mean_frequency(t, v, 0.9, 0.0, min_periods=18) == pytest.approx(F_RING, rel=1e-9)


def test_mean_frequency_flat_signal():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(WaveformError, match="0 full periods"):
        measure.mean_frequency(t, np.full(t.size, 1.8), 0.9, 0.0)


def test_mean_frequency_window_outside_record(synth):
    t, v = ring(synth)
    with pytest.raises(WaveformError, match="does not lie inside"):
        measure.mean_frequency(t, v, 0.9, 1e-6, 5e-6)
    with pytest.raises(WaveformError, match="does not lie inside"):
        measure.mean_frequency(t, v, 0.9, 3e-6, 2e-6)


# Per-period frequency

def test_period_frequency_ends_each_period(synth):
    t, v, switch, _ = stepped_ring(synth, 10e6, 11e6)
    t_k, f_k = measure.period_frequency(t, v, 0.9)
    edges = measure.crossings(t, v, 0.9)
    np.testing.assert_array_equal(t_k, edges[1:])
    np.testing.assert_allclose(f_k[t_k <= switch], 10e6, rtol=1e-9)
    np.testing.assert_allclose(f_k[t_k > switch + 1e-9], 11e6, rtol=1e-9)


def test_period_frequency_needs_two_crossings():
    t = np.linspace(0, 1, 11)
    with pytest.raises(WaveformError, match="1 rising crossings"):
        measure.period_frequency(t, np.where(t < 0.5, 0.0, 1.8), 0.9)


# Windows and settling

def test_window_frequencies_follow_a_change(synth):
    t, v, switch, _ = stepped_ring(synth, 10e6, 10.5e6, periods=20)
    values = measure.window_frequencies(t, v, 0.9, 0.0, window_periods=20)
    np.testing.assert_allclose(values, [10e6, 10.5e6], rtol=1e-9)
    reverse = measure.window_frequencies(*stepped_ring(synth, 10.5e6, 10e6)[:2], 0.9, 0.0)
    np.testing.assert_allclose(reverse, [10.5e6, 10e6], rtol=1e-9)


def test_window_frequencies_need_two_windows(synth):
    t, v = ring(synth, stop=3e-6)
    with pytest.raises(WaveformError, match="fill 1 windows of 20"):
        measure.window_frequencies(t, v, 0.9, 0.0)
    assert measure.window_frequencies(t, v, 0.9, 0.0, window_periods=10).size == 3


def test_settled_compares_last_two():
    f = 10e6
    assert measure.settled([f, f * (1 + 1e-5)])
    assert measure.settled([f * (1 + 1e-5), f])
    assert not measure.settled([f, f * (1 + 3e-5)])
    assert not measure.settled([f * (1 + 3e-5), f])
    assert measure.settled([2 * f, f, f])
    assert not measure.settled([f, f, 2 * f])
    assert measure.settled([f, f * (1 + 3e-5)], tolerance=5e-5)
    with pytest.raises(ValueError, match="at least 2"):
        measure.settled([f])


# Sensitivity

def test_select_alpha_and_alpha():
    assert measure.select_alpha(10e6, 10.2e6, 0.02) == pytest.approx(1.0)
    assert measure.select_alpha(10.2e6, 10e6, 0.02) == pytest.approx(-0.2 / 10.2 / 0.02)
    assert measure.select_alpha(10e6, 9.8e6, -0.02) == pytest.approx(1.0)
    assert measure.alpha(10e6, 10.14e6, 0.01) == pytest.approx(1.4)
    assert measure.alpha(10e6, 9.86e6, -0.01) == pytest.approx(1.4)
    with pytest.raises(ValueError, match="dcc"):
        measure.alpha(10e6, 10.1e6, 0.0)
    with pytest.raises(ValueError, match="f1"):
        measure.select_alpha(0.0, 10.1e6, 0.02)


def test_step_alphas_of_power_law():
    caps = 50e-15 * (1 + 0.0025 * np.arange(-8, 9))
    freqs = 10e6 * (caps / 50e-15) ** 1.4
    values = measure.step_alphas(freqs, caps)
    assert values.size == 16
    np.testing.assert_allclose(values, 1.4, rtol=1e-9)
    assert measure.alpha_spread_pct(values) < 0.05


def test_step_alphas_on_uneven_caps():
    caps = np.array([1.0, 1.01, 1.013, 1.03, 1.031])
    np.testing.assert_allclose(measure.step_alphas(caps ** 0.8, caps), 0.8, rtol=1e-9)
    np.testing.assert_allclose(measure.step_alphas(caps[::-1] ** 0.8, caps[::-1]), 0.8, rtol=1e-9)


def test_locked_plateau_reads_large():
    caps = 50e-15 * (1 + 0.0025 * np.arange(-8, 9))
    freqs = 10e6 * (caps / 50e-15) ** 1.4
    freqs[7:11] = freqs[7]
    values = measure.step_alphas(freqs, caps)
    assert values[7:10].max() == 0.0
    assert measure.alpha_spread_pct(values) > 100


def test_alpha_spread_order_free():
    assert measure.alpha_spread_pct([1.0, 2.0, 3.0]) == pytest.approx(100.0)
    assert measure.alpha_spread_pct([3.0, 1.0, 2.0]) == pytest.approx(100.0)
    assert measure.alpha_spread_pct([1.2, 1.0]) == pytest.approx(100 * 0.2 / 1.1)
    assert measure.alpha_spread_pct([1.0, 1.2]) == pytest.approx(100 * 0.2 / 1.1)


def test_step_alphas_reject_equal_caps():
    with pytest.raises(ValueError, match="equal"):
        measure.step_alphas([1.0, 1.1, 1.2], [1.0, 1.0, 1.1])
    with pytest.raises(ValueError, match="at least 2"):
        measure.alpha_spread_pct([1.4])


# Overshoot

def step_response(f_before, f_after, peak_share, period=0.1e-6, t_step=5e-6, stop=20e-6):
    """Per-period series that rises linearly past the step, peaks, then returns.

    The peak is peak_share of the step beyond f_after and falls on a sample,
    so the overshoot is exactly 100 peak_share percent.
    """
    t_k = np.arange(1, int(round(stop / period)) + 1) * period
    size = f_after - f_before
    peak_time = t_step + 1e-6
    back_time = t_step + 3e-6
    response = np.interp(
        t_k, [t_step, peak_time, back_time], [0.0, 1.0 + peak_share, 1.0])
    return t_k, f_before + size * response


@pytest.mark.parametrize("first, second", [(10e6, 11e6), (11e6, 10e6)])
def test_overshoot_of_fifteen_percent(first, second):
    t_k, f_k = step_response(first, second, 0.15)
    assert measure.overshoot_pct(t_k, f_k, 5e-6, 15e-6) == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(10e6, 11e6), (11e6, 10e6)])
def test_overshoot_none(first, second):
    t_k, f_k = step_response(first, second, 0.0)
    assert measure.overshoot_pct(t_k, f_k, 5e-6, 15e-6) == 0.0


@pytest.mark.parametrize("first, second", [(10e6, 11e6), (11e6, 10e6)])
def test_overshoot_ignores_undershoot(first, second):
    t_k, f_k = step_response(first, second, 0.0)
    dip = (t_k > 5e-6) & (t_k < 5.4e-6)
    f_k[dip] = first - 0.5 * (second - first)
    assert measure.overshoot_pct(t_k, f_k, 5e-6, 15e-6) == 0.0


@pytest.mark.parametrize("order", [(0.15, 0.05), (0.05, 0.15)])
def test_overshoot_takes_the_larger_peak(order):
    t_k, f_k = step_response(10e6, 11e6, 0.0)
    f_k[np.isclose(t_k, 7e-6)] = 11e6 + order[0] * 1e6
    f_k[np.isclose(t_k, 9e-6)] = 11e6 + order[1] * 1e6
    assert measure.overshoot_pct(t_k, f_k, 5e-6, 15e-6) == pytest.approx(15.0, abs=1e-6)


def test_overshoot_before_window_is_the_last_periods():
    t_k, f_k = step_response(10e6, 11e6, 0.15)
    f_k[t_k < 2e-6] = 30e6
    assert measure.overshoot_pct(t_k, f_k, 5e-6, 15e-6) == pytest.approx(15.0, abs=1e-6)
    with pytest.raises(WaveformError, match="20 needed"):
        measure.overshoot_pct(t_k, f_k, 1.5e-6, 15e-6)


@pytest.mark.parametrize("first, second", [(10e6, 11e6), (11e6, 10e6)])
def test_overshoot_of_a_ring_waveform(synth, first, second):
    size = second - first
    profile = synth.piecewise([
        (5e-6, first), (6e-6, first + 1.15 * size), (7e-6, first + 1.15 * size),
        (9e-6, second)])
    t, v, _ = synth.ring_from_profile(profile, 20e-6)
    t_k, f_k = measure.period_frequency(t, v, 0.9)
    assert measure.overshoot_pct(t_k, f_k, 5e-6, 15e-6) == pytest.approx(15.0, abs=0.01)


def test_overshoot_of_zero_step_raises():
    t_k = np.arange(1, 201) * 0.1e-6
    with pytest.raises(ValueError, match="zero size"):
        measure.overshoot_pct(t_k, np.full(t_k.size, 10e6), 5e-6, 15e-6)
    with pytest.raises(ValueError, match="after t_step"):
        measure.overshoot_pct(t_k, np.full(t_k.size, 10e6), 5e-6, 4e-6)


@pytest.mark.parametrize("first, second", [(10e6, 10.2e6), (10.2e6, 10e6)])
@pytest.mark.parametrize("tau", [0.3e-6, 0.8e-6])
def test_time_constant_of_an_exponential_step(first, second, tau):
    t_k = np.arange(1, 201) * 0.1e-6
    f_k = first + (second - first) * np.where(t_k > 5e-6, 1 - np.exp(-(t_k - 5e-6) / tau), 0.0)
    found = measure.step_time_constant(t_k, f_k, 5e-6, 15e-6)
    assert found == pytest.approx(tau, rel=0.05)


def test_time_constant_ignores_one_early_spike():
    t_k = np.arange(1, 201) * 0.1e-6
    f_k = 10e6 + 0.2e6 * np.where(t_k > 5e-6, 1 - np.exp(-(t_k - 5e-6) / 0.5e-6), 0.0)
    f_k[np.isclose(t_k, 5.1e-6)] = 10.2e6
    assert measure.step_time_constant(t_k, f_k, 5e-6, 15e-6) == pytest.approx(0.5e-6, rel=0.05)


def test_time_constant_needs_a_step_and_a_record():
    t_k = np.arange(1, 201) * 0.1e-6
    with pytest.raises(ValueError, match="zero size"):
        measure.step_time_constant(t_k, np.full(t_k.size, 10e6), 5e-6, 15e-6)
    with pytest.raises(WaveformError, match="20 needed"):
        measure.step_time_constant(t_k, np.full(t_k.size, 10e6), 1e-6, 15e-6)
    with pytest.raises(ValueError, match="after t_step"):
        measure.step_time_constant(t_k, np.full(t_k.size, 10e6), 5e-6, 4e-6)


# Start-up time

F_FINAL = 10e6
RAMP_END = 10e-6


def startup(synth, corners, stop=20e-6):
    t, v, _ = synth.ring_from_profile(synth.piecewise(corners), stop)
    return measure.period_frequency(t, v, 0.9)


def test_t90_settled_during_ramp_reads_zero(synth):
    t_k, f_k = startup(synth, [(0, 2e6), (6e-6, 0.95 * F_FINAL), (12e-6, F_FINAL)])
    assert measure.t90(t_k, f_k, RAMP_END, F_FINAL) == 0.0


def test_t90_three_us_after_ramp(synth):
    t_k, f_k = startup(synth, [(0, 1e6), (RAMP_END, 0.5 * F_FINAL),
                               (RAMP_END + 3e-6, 0.9 * F_FINAL), (16e-6, F_FINAL)])
    value = measure.t90(t_k, f_k, RAMP_END, F_FINAL)
    assert 3e-6 <= value <= 3e-6 + 2 / F_FINAL


def test_t90_reads_the_reentry_after_overshoot(synth):
    t_k, f_k = startup(synth, [(0, 1e6), (11e-6, 0.95 * F_FINAL), (12e-6, 1.2 * F_FINAL),
                               (14e-6, 1.0 * F_FINAL)])
    assert f_k.max() > 1.15 * F_FINAL
    value = measure.t90(t_k, f_k, RAMP_END, F_FINAL)
    assert 3e-6 <= value <= 3e-6 + 2 / F_FINAL


def test_t90_stuck_low_never_settles(synth):
    t_k, f_k = startup(synth, [(0, 1e6), (8e-6, 0.6 * F_FINAL)])
    with pytest.raises(NeverSettled) as error:
        measure.t90(t_k, f_k, RAMP_END, F_FINAL)
    assert isinstance(error.value, ValueError)
    assert error.value.last_frequency == pytest.approx(0.6 * F_FINAL, rel=1e-6)
    assert error.value.last_time == t_k[-1]
    assert "never settled" in str(error.value)


def test_t90_instant_is_first_sample_of_final_stretch():
    t_k = np.arange(1.0, 11.0)
    f_k = np.array([5, 9.5, 10.5, 11.5, 10, 10, 8.9, 9.2, 10, 10.0])
    assert measure.t90(t_k, f_k, 2.0, 10.0) == 6.0
    assert measure.t90(t_k, f_k, 9.0, 10.0) == 0.0
    assert measure.t90(t_k, f_k, 2.0, 10.0, tolerance=0.12) == 3.0
    assert measure.t90(t_k[:6], f_k[:6], 0.0, 10.0, tolerance=0.2) == 2.0
    assert measure.t90(t_k[4:6], f_k[4:6], 0.5, 10.0) == 4.5


def test_t90_band_edge_counts_inside():
    t_k = np.arange(1.0, 6.0)
    assert measure.t90(t_k, np.array([8.0, 9.0, 11.0, 10.0, 10.0]), 0.0, 10.0) == 2.0
    with pytest.raises(NeverSettled):
        measure.t90(t_k, np.array([10.0, 10.0, 10.0, 10.0, 11.5]), 0.0, 10.0)


# Offset

def test_offsets_of_both_signs():
    assert measure.offset_signed_pct(10e6, 10.012e6, 1.2) == pytest.approx(0.1)
    assert measure.offset_signed_pct(10e6, 9.988e6, 1.2) == pytest.approx(-0.1)
    assert measure.offset_pct(10e6, 10.012e6, 1.2) == pytest.approx(0.1)
    assert measure.offset_pct(10e6, 9.988e6, 1.2) == pytest.approx(0.1)
    assert measure.offset_pct(10e6, 10.024e6, 1.2) == pytest.approx(0.2)


@pytest.mark.parametrize("value", [0.0, -1.2])
def test_offset_rejects_non_positive_alpha(value):
    with pytest.raises(ValueError, match="alpha"):
        measure.offset_pct(10e6, 10.01e6, value)
    with pytest.raises(ValueError, match="alpha"):
        measure.offset_signed_pct(10e6, 10.01e6, value)


def test_fit_frequency_rejects_clock_locked_jitter():
    # a 9 MHz square wave whose edges move with a 50 MHz pattern, 40 periods
    f_true = 9e6
    edges = np.arange(41) / f_true
    edges = edges + 200e-12 * np.sin(2 * np.pi * 50e6 * edges * 1.37)
    t = np.sort(np.concatenate([edges - 1e-10, edges + 1e-10, edges[:-1] + 0.5 / f_true - 1e-10,
                                edges[:-1] + 0.5 / f_true + 1e-10]))
    v = np.zeros_like(t)
    for edge in edges:
        v[(t > edge - 1e-10) & (t < edge + 0.5 / f_true)] = 1.0
    plain = measure.mean_frequency(t, v, 0.5, 0, min_periods=20)
    fitted = measure.mean_frequency(t, v, 0.5, 0, min_periods=20, fit=True)
    assert abs(fitted / f_true - 1) < abs(plain / f_true - 1)
    assert abs(fitted / f_true - 1) < 2e-4


def test_fit_frequency_exact_on_clean_wave():
    f_true = 8.5e6
    t = np.linspace(0, 30 / f_true, 30001)
    v = np.sin(2 * np.pi * f_true * t)
    fitted = measure.window_frequencies(t, v, 0.0, 0.0, 10, fit=True)
    assert np.allclose(fitted, f_true, rtol=1e-6)
    assert not np.allclose(measure.window_frequencies(t, v, 0.0, 0.0, 10, fit=True), 2 * f_true, rtol=0.1)
