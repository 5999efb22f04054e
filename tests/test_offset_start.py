# Offset testbench start

import importlib.util
import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import harness  # noqa: E402


def _load_offset():
    spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset = _load_offset()


def corner_env(name, tmp_path, **changes):
    point = offset.OPERATING_POINTS[name]
    env = {"corner": name, "vdd": point.vdd, "temp": float(point.temp), "cap": point.cap,
           "dir": tmp_path, "header": "header.spice"}
    env.update(changes)
    return env


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_locked_corners_start_at_their_operating_point(corner, tmp_path):
    point = offset.operating_point(corner_env(corner, tmp_path))
    assert point is offset.OPERATING_POINTS[corner]

    # settled before the ramp start's first window, and no earlier than the remainder allows
    plan = harness.timing(corner_env(corner, tmp_path))
    start = offset.first_window(point, plan)
    assert 2e-6 < start < plan.core_first_window
    left = offset.REMAINDER_MARGIN * point.remainder * math.exp(-(start - offset.REMAINDER_TIME) / point.tau)
    assert left == pytest.approx(plan.RESIDUAL)


@pytest.mark.parametrize("changes", [{"vdd": 1.62}, {"temp": 85.0}, {"cap": "high"},
                                     {"temp": float("nan")}, {"corner": "sf_cold"}])
def test_other_corners_start_from_the_ramp(changes, tmp_path):
    env = corner_env("tt", tmp_path, **changes)
    assert offset.operating_point(env) is None
    plan = harness.timing(env)
    assert offset.first_window(None, plan) == plan.core_first_window


def core_deck(tmp_path, monkeypatch, **options):
    monkeypatch.setattr(harness, "run_ngspice", lambda folder, name: 0.0)
    monkeypatch.setattr(harness, "read_wrdata", lambda path, breakpoints: {})
    env = corner_env("tt", tmp_path)
    harness.simulate_core(env, "deck", tmp_path / "cells.spice", 1e-6, **options)
    return (tmp_path / "deck.sp").read_text().splitlines()


def test_core_deck_ramps_the_supply_unless_told(tmp_path, monkeypatch):
    ramped = core_deck(tmp_path, monkeypatch)
    assert "vsup sup 0 pwl(0 0 1e-6 1.8)" in ramped
    assert "vdrv drv 0 pwl(0 0 1e-6 1.8)" in ramped

    steady = core_deck(tmp_path, monkeypatch, ramp=False)
    assert "vsup sup 0 1.8" in steady
    assert "vdrv drv 0 1.8" in steady
    assert [line for line in ramped if not line.startswith(("vsup", "vdrv"))] == \
           [line for line in steady if not line.startswith(("vsup", "vdrv"))]


def test_start_feed_is_off_after_the_operating_point():
    text = offset.START_FEED.format(point=offset.OPERATING_POINTS["tt"])
    feed, nodeset = text.splitlines()
    assert feed.startswith("bstart vdd xcore.s i = 3.3815e-06 *")
    assert feed.endswith("(time > 0 ? 0 : 1)")
    assert nodeset == ".nodeset v(vbp)=1.0869 v(vbn)=0.7212 v(xcore.s)=1.6687"
