# Tests of the wrdata reader

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from capmon.wave import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["time", "v(out)", "v(xdut.vbn)"]


def write(tmp_path, text, name="bench.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_cases_match_generator(synth, cases, tmp_path):
    for fresh in synth.write_all(tmp_path):
        committed = cases / fresh.name
        assert committed.exists(), f"{committed} is missing, run tests/cases/make_cases.py"
        old = committed.read_text().splitlines()
        new = fresh.read_text().splitlines()
        assert old[0] == new[0] == synth.NOTE
        assert len(old) == len(new)
        old_rows = read_wrdata(committed)
        new_rows = read_wrdata(fresh)
        assert list(old_rows) == list(new_rows)
        for name in old_rows:
            np.testing.assert_allclose(old_rows[name], new_rows[name], rtol=1e-7, atol=1e-15)


def test_single_scale_with_header(synth, cases):
    waves = read_wrdata(cases / "ring_single.txt")
    assert list(waves) == NAMES
    t, out, bias = synth.ring_case()
    np.testing.assert_allclose(waves["time"], t, rtol=1e-8)
    np.testing.assert_allclose(waves["v(out)"], out, rtol=1e-8, atol=1e-12)
    np.testing.assert_allclose(waves["v(xdut.vbn)"], bias, rtol=1e-8)


def test_multi_scale_folds_onto_one_time(cases):
    single = read_wrdata(cases / "ring_single.txt")
    multi = read_wrdata(cases / "ring_multi.txt")
    assert list(multi) == NAMES
    for name in NAMES:
        np.testing.assert_array_equal(multi[name], single[name][: multi[name].size])


def test_no_header_names_columns(cases):
    single = read_wrdata(cases / "ring_single.txt")
    bare = read_wrdata(cases / "ring_noheader.txt")
    assert list(bare) == ["col0", "col1", "col2"]
    np.testing.assert_array_equal(bare["col1"], single["v(out)"][:200])


def test_select_names_case_insensitive(cases):
    waves = read_wrdata(cases / "ring_single.txt", names=["V(out)"])
    assert list(waves) == ["time", "V(out)"]
    assert waves["V(out)"].max() == pytest.approx(1.8)


def test_missing_name_raises(cases):
    with pytest.raises(WaveformError, match=r"ring_single\.txt.*no vector 'v\(nokit\)'"):
        read_wrdata(cases / "ring_single.txt", names=["v(nokit)"])


def test_plain_ngspice_text(tmp_path):
    path = write(tmp_path, (
        " time            v(a)            v(b)           \n"
        " 0.00000000e+00  0.00000000e+00 -1.00000000e+00 \n"
        " 1.00000000e-10  6.28318489e-04  5.71198627e-05 \n"))
    waves = read_wrdata(path)
    np.testing.assert_array_equal(waves["time"], [0.0, 1e-10])
    np.testing.assert_array_equal(waves["v(b)"], [-1.0, 5.71198627e-05])


BROKEN = {
    "empty": ("", "empty file"),
    "blank": ("\n   \n", "empty file"),
    "header_only": (" time v(out) \n", "header line but no data"),
    "garbled_token": (" time v(out)\n 0 0.1\n 1e-9 0.2x\n", r"line 3 .*'0\.2x'"),
    "garbled_header": (" time 0.5\n 0 0.1\n", "garbled header"),
    "ragged": (" time v(out)\n 0 0.1\n 1e-9 0.2\n 2e-9\n", "line 4 has 1 columns"),
    "header_width": (" time v(out) v(bias)\n 0 0.1\n 1e-9 0.2\n", "header names 3 vectors"),
    "backwards": (" time v(out)\n 0 0.1\n 2e-9 0.2\n 1e-9 0.3\n", "not strictly increasing"),
    "repeated_time": (" time v(out)\n 0 0.1\n 1e-9 0.2\n 1e-9 0.3\n", "not strictly increasing"),
    "nan": (" time v(out)\n 0 0.1\n 1e-9 nan\n", "non-finite value 'nan'"),
    "inf": (" time v(out)\n 0 0.1\n 1e-9 -inf\n", "non-finite value '-inf'"),
    "duplicate": (" time v(out) v(out)\n 0 0.1 0.1\n", "appears twice"),
    "split_scales": (
        " time v(a) time v(b)\n 0 0.1 0 0.2\n 1e-9 0.1 2e-9 0.2\n", "values differ"),
    "bare_backwards": (" 0 0.1\n 2e-9 0.2\n 1e-9 0.3\n", "col0 is not strictly increasing"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_file_raises(tmp_path, case):
    text, message = BROKEN[case]
    path = write(tmp_path, text, f"{case}.txt")
    with pytest.raises(WaveformError, match=message) as error:
        read_wrdata(path)
    assert f"{case}.txt" in str(error.value)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError, match=r"absent\.txt: file not found"):
        read_wrdata(tmp_path / "absent.txt")


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "capmon", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_prints_frequency(cases):
    result = run_cli("freq", str(cases / "ring_single.txt"), "--node", "v(out)",
                     "--threshold", "0.9", "--start", "1e-6")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(12.3456e6, rel=1e-6)


@pytest.mark.parametrize("arguments", [
    ("freq", "absent.txt", "--node", "v(out)", "--threshold", "0.9", "--start", "0"),
    ("freq", "CASE", "--node", "v(nokit)", "--threshold", "0.9", "--start", "0"),
    ("freq", "CASE", "--node", "v(out)", "--threshold", "0.9", "--start", "3.5e-6"),
    ("freq", "CASE", "--node", "v(out)", "--threshold", "0.9"),
])
def test_cli_fails_on_error(cases, arguments):
    arguments = [str(cases / "ring_single.txt") if a == "CASE" else a for a in arguments]
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_breakpoint_rows_dropped_only_on_request(tmp_path):
    path = tmp_path / "resumed.txt"
    path.write_text(" time v(pad)\n 0 0\n 1e-9 0.5\n 2e-9 0.7\n 2e-9 0.8\n 3e-9 0.9\n")
    with pytest.raises(WaveformError, match="strictly increasing"):
        read_wrdata(path)
    waves = read_wrdata(path, breakpoints=True)
    assert list(waves["time"]) == [0, 1e-9, 2e-9, 3e-9]
    assert list(waves["v(pad)"]) == [0, 0.5, 0.8, 0.9]


def test_breakpoints_never_allow_time_going_back(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" time v(pad)\n 0 0\n 2e-9 0.5\n 1e-9 0.7\n")
    with pytest.raises(WaveformError, match="strictly increasing"):
        read_wrdata(path, breakpoints=True)
