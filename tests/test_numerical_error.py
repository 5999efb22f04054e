# Tests of the numerical-error record

from pathlib import Path

import pytest


# Parsing

def test_figures_and_cpu_from_a_testbench_log(record, cases):
    text = (cases / "numerical_error_alpha.log").read_text()
    figures = record.parse_figures(text)
    assert figures["alpha"] == [1.14252, 1.14101]
    assert figures["f_mhz"] == [11.6564, 11.7896, 11.5234]
    assert "dC/C" not in " ".join(figures)
    assert record.parse_cpu(text) == {"alpha": 331.5}
    record.check_figures("alpha", figures)


def test_missing_value_fails(record):
    figures = record.parse_figures("alpha = 1.1\nf_mhz = 11\nf_mhz = 11.1\nf_mhz = 10.9\n")
    with pytest.raises(record.RecordError, match="1 values printed, 2 expected"):
        record.check_figures("alpha", figures)


@pytest.mark.parametrize("line", ["alpha = nan", "alpha = 1.1x", "alpha = inf"])
def test_unreadable_value_fails(record, line):
    with pytest.raises(record.RecordError):
        record.parse_figures(f"f_mhz = 11.6\n{line}\n")


# Rows and margins

def test_rows_follow_includes_and_corners(record):
    rows = record.load_rows("tests/cases/numerical_error_rows.toml")
    assert [row["name"] for row in record.rows_for(rows, "alpha.alpha", "tt")] == ["alpha", "alpha_stretch"]
    assert [row["name"] for row in record.rows_for(rows, "alpha.alpha", "ff_hot")] == ["alpha"]
    assert record.limit_text(record.rows_for(rows, "alpha.f_mhz", "tt")[0]) == "3 to 30"


def test_margin_of_each_bound(record):
    assert record.margin({"name": "low", "min": 0.9}, 1.2) == pytest.approx(0.3)
    assert record.margin({"name": "high", "max": 20}, 14) == pytest.approx(6)
    assert record.margin({"name": "both", "min": 3, "max": 30}, 28.5) == pytest.approx(1.5)
    assert record.margin({"name": "low", "min": 0.9}, 0.85) == pytest.approx(-0.05)


def test_verdicts(record):
    alpha = {"name": "alpha", "min": 0.9}
    settle = {"name": "settle", "max": 20}

    # alpha 1.2 has 0.3 of margin, so 0.1 for the error and the references
    held = record.judge(alpha, 1.2, 1.1505, 1.15)
    assert held["third_of_margin"] == pytest.approx(0.1)
    assert held["numerical_error"] == pytest.approx(0.05)
    assert held["verdict"] == "holds"
    assert record.judge(alpha, 1.2, 1.0, 1.08)["verdict"] == "error over a third of the margin"
    assert record.judge(alpha, 1.2, 1.3, 1.15)["verdict"] == "reference not converged"
    assert record.judge(alpha, 0.89, 0.9, 0.9)["verdict"] == "row not met"

    # settle 14 ppm leaves 2 ppm for the error
    assert record.judge(settle, 14, 12.5, 12.2)["verdict"] == "holds"
    assert record.judge(settle, 14, 11.9, 11.9)["verdict"] == "error over a third of the margin"
    assert record.judge(None, 11.6564, 11.6531, 11.6540)["verdict"] == "no row"


def test_record_of_one_case(record, cases):
    rows = record.load_rows("tests/cases/numerical_error_rows.toml")
    testbench = record.parse_figures((cases / "numerical_error_alpha.log").read_text())
    fine = {"alpha": [1.1418, 1.1402], "f_mhz": [11.6531, 11.7862, 11.5201]}
    coarse = {"alpha": [1.1419, 1.1401], "f_mhz": [11.6540, 11.7871, 11.5210]}
    results = {("alpha", "tt", "testbench"): testbench, ("alpha", "tt", "reference_0.2ns"): fine,
               ("alpha", "tt", "reference_0.5ns"): coarse}
    lines = record.record_lines(["alpha"], ["tt"], results, rows)

    # two alpha values under two rows, three frequencies under one
    assert len(lines) == 7
    nominal = next(line for line in lines if line["figure"] == "alpha.f_mhz" and line["value"] == "dC/C 0")
    assert nominal["numerical_error_ppm"] == pytest.approx(1e6 * (11.6564 / 11.6540 - 1))
    assert nominal["reference_disagreement_ppm"] == pytest.approx(1e6 * (11.6531 / 11.6540 - 1))
    stretch = [line for line in lines if line["row"] == "alpha_stretch"]
    assert all(line["stretch"] and line["verdict"] == "row not met" for line in stretch)
    table = record.rst_table(lines)
    assert table.splitlines()[0] == table.splitlines()[2] == table.splitlines()[-1]
    assert len(table.splitlines()) == 3 + len(lines) + 1


def test_moved_corner_drops_ph2_figure_and_takes_its_own_rows(record):
    figures = {"alpha_select": [1.03], "settle_ppm": [9.9], "overshoot_pct": [0.26], "f1_mhz": [7.93]}
    record.check_figures("function", figures, "ff_hot_temp_-40")
    with pytest.raises(record.RecordError):
        record.check_figures("function", figures, "ff_hot")
    rows = [{"name": "function", "figure": "function.alpha_select", "min": 0.9},
            {"name": "function_fast_cold", "figure": "function.alpha_select", "min": 1.0,
             "corners": ["ff_hot"], "at": {"temp": -40}}]
    assert [row["name"] for row in record.rows_for(rows, "function.alpha_select", "ff_hot")] == ["function"]
    assert [row["name"] for row in record.rows_for(rows, "function.alpha_select", "ff_hot", -40)] == [
        "function_fast_cold"]
    assert record.rows_for(rows, "function.alpha_select", "tt", -40) == []


def test_every_case_names_its_temperature(record):
    commands = {case: record.Run("function", case, "testbench", None).command("signoff", "config.toml")
                for case in record.CASES}
    assert commands["ff_hot"][-4:-2] == ["--at", "temp=85"]
    assert commands["ff_hot_temp_-40"][-4:-2] == ["--at", "temp=-40"]
    assert commands["tt"][-4:-2] == ["--at", "temp=27"]


# Exit of signoff sim

def test_unmeasured_row_of_another_corner_explains_the_exit(record):
    text = (Path(__file__).parent / "cases" / "numerical_error_function_ff_hot.log").read_text()
    rows = record.load_rows("signoff/capmon.toml")
    assert record.unexplained_exit(text, "function", "ff_hot", rows) == []

    # at tt the timestep row is judged, but a copy at another setting prints no timestep
    # figure and the record reads none
    assert [row["name"] for row in record.rows_for(rows, "function.timestep_ppm", "tt")] == ["timestep"]
    assert record.unexplained_exit(text, "function", "tt", rows) == []


def test_unmeasured_row_of_this_case_or_an_unfinished_run_fails(record):
    text = (Path(__file__).parent / "cases" / "numerical_error_function_ff_hot.log").read_text()
    rows = record.load_rows("signoff/capmon.toml")
    broken = text.replace("row function, met on the schematic: 1.01061 (at least 0.9) at ff_hot temp=85.0",
                          "row function, not measured: 1 of 1 runs gave no value")
    assert broken != text
    assert record.unexplained_exit(broken, "function", "ff_hot", rows) == ["row function not measured"]

    cut = text.replace(record.SIM_END, "")
    assert record.unexplained_exit(cut, "function", "ff_hot", rows)[0].startswith("signoff sim did not finish")


def test_figure_refused_as_a_unit_slip_is_still_read(record):
    text = (Path(__file__).parent / "cases" / "numerical_error_function_ss_cold.log").read_text()
    rows = record.load_rows("signoff/capmon.toml")
    assert "row sel_phase, not measured" in text
    assert record.unexplained_exit(text, "function", "ss_cold", rows) == []
