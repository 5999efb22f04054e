# Model fit tests

import math

import numpy as np
import pytest

from capmon import model

C0 = 50e-15


def bias_points(i0=0.44e-6, n=1.3, cp=8e-15, fractions=(0.0, -0.05, -0.1, 0.05, 0.1)):
    c = C0 * (1 + np.array(fractions))
    return c, i0 * ((c + cp) / (C0 + cp)) ** n


def test_bias_fit_recovers_known_parameters():
    c, i = bias_points()
    fit = model.fit_bias(c, i, C0)
    assert fit.i0 == pytest.approx(0.44e-6, rel=1e-9)
    assert fit.n == pytest.approx(1.3, rel=1e-5)
    assert fit.cp == pytest.approx(8e-15, rel=1e-4)
    assert fit.slope() == pytest.approx(1.3 * 50 / 58, rel=1e-6)


def test_bias_fit_in_both_orders_and_without_parasitic():
    c, i = bias_points(n=2.0, cp=0.0)
    fit = model.fit_bias(c[::-1], i[::-1], C0)
    assert fit.n == pytest.approx(2.0, rel=1e-5)
    assert fit.cp < 1e-18


def test_bias_fit_slope_is_not_doubled():
    # a current that goes as C alone must read a slope of 1, not 2
    c = C0 * np.array([0.9, 1.0, 1.1])
    fit = model.fit_bias(c, 0.3e-6 * c / C0, C0)
    assert fit.slope() == pytest.approx(1.0, rel=1e-4)


def test_bias_fit_rejects_bad_input():
    c, i = bias_points()
    with pytest.raises(model.FitError):
        model.fit_bias(c[:2], i[:2], C0)
    with pytest.raises(model.FitError):
        model.fit_bias(c, -i, C0)
    with pytest.raises(model.FitError):
        model.fit_bias(c, np.append(i[:-1], np.nan), C0)
    with pytest.raises(model.FitError):
        model.fit_bias(c, i[:-1], C0)
    # a current that falls as C rises
    order = np.argsort(c)
    with pytest.raises(model.FitError):
        model.fit_bias(c[order], i[order][::-1], C0)


def test_ring_fit_recovers_known_parameters():
    i0 = 0.44e-6
    i = i0 * np.array([0.88, 1.0, 1.12])
    f = 11.7e6 * (i / i0) ** 0.95
    fit = model.fit_ring(i, f, i0)
    assert fit.f0 == pytest.approx(11.7e6, rel=1e-9)
    assert fit.g == pytest.approx(0.95, rel=1e-9)
    with pytest.raises(model.FitError):
        model.fit_ring(i, f[::-1], i0)
    with pytest.raises(model.FitError):
        model.fit_ring(i, np.zeros(3), i0)


def test_lag_fit_recovers_time_constant_both_ways():
    tau = 0.35e-6
    t = np.arange(0, 4e-6, 20e-9)
    for before, after in ((1.0, 1.05), (1.05, 1.0)):
        x = np.where(t < 1e-6, before, after + (before - after) * np.exp(-(t - 1e-6) / tau))
        assert model.fit_lag(t, x, 1e-6, after) == pytest.approx(tau, rel=1e-6)


def test_lag_fit_rejects_a_flat_or_short_record():
    t = np.arange(0, 4e-6, 20e-9)
    with pytest.raises(model.FitError):
        model.fit_lag(t, np.ones_like(t), 1e-6, 1.0)
    with pytest.raises(model.FitError):
        model.fit_lag(t, np.ones_like(t), 0.0, 2.0)
    # a step that never leaves the band of its start
    x = np.where(t < 1e-6, 1.0, 1.05)
    with pytest.raises(model.FitError):
        model.fit_lag(t, x, 1e-6, 1.05)


def test_rise_and_dead_time():
    tau = 0.3e-6
    t = np.arange(0, 5e-6, 1e-9)
    x = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / tau))
    rise = model.rise_time(t, x, 1.0)
    assert rise == pytest.approx(1e-6 + tau * math.log(10), abs=2e-9)
    assert model.dead_time(rise, tau) == pytest.approx(1e-6, abs=2e-9)
    with pytest.raises(model.FitError):
        model.rise_time(t, x, 2.0)


def params_file(tmp_path, **values):
    names = {"C0_F": 50e-15, "CP_F": 8e-15, "N_EXP": 1.3, "I0_A": 0.4e-6, "F0_HZ": 11e6,
             "G_EXP": 0.95, "T_START_S": 1e-6, "TAU_S": 0.3e-6}
    names.update(values)
    path = tmp_path / "case.svh"
    path.write_text("".join(f"localparam real CAPMON_{key} = {value!r};\n" for key, value in names.items()))
    return path


def test_model_in_icarus_follows_its_equations(tmp_path):
    f0, f_plus, f_minus = model.icarus_frequencies(model_root(), params_file(tmp_path), 0.01, tmp_path)
    assert f0 == pytest.approx(11e6, rel=1e-9)
    for dcc, f in ((0.01, f_plus), (-0.01, f_minus)):
        expected = 11e6 * ((50 * (1 + dcc) + 8) / 58) ** (1.3 * 0.95)
        assert f == pytest.approx(expected, rel=1e-7)


def test_model_in_icarus_fails_without_parameters(tmp_path):
    with pytest.raises(model.FitError):
        model.icarus_frequencies(model_root(), tmp_path / "missing.svh", 0.01, tmp_path)
    # a dead ring gives no frequency, which must fail rather than read as zero
    with pytest.raises(model.FitError):
        model.icarus_frequencies(model_root(), params_file(tmp_path, F0_HZ=0.0), 0.01, tmp_path)


def model_root():
    from pathlib import Path
    return Path(__file__).resolve().parents[1]
