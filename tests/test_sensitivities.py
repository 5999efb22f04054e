# Tests of the sensitivity record

import pytest


def run(f_mhz, alphas=(1.1, 1.1)):
    """Figures of one alpha run with C2 at nominal giving f_mhz."""
    return {"f_mhz": [f_mhz, f_mhz * 1.011, f_mhz * 0.989], "alpha": list(alphas)}


def test_two_sided_sensitivity_and_reading(sensitivities):
    figures = {
        "nominal": run(10.0, alphas=(1.12, 1.08)),
        "vdd_1.78": run(10.002), "vdd_1.82": run(9.998),
        "temp_17": run(9.99), "temp_37": run(10.01),
        "clock_49.5MHz": run(9.9), "clock_50.5MHz": run(10.1),
    }
    lines = {line["quantity"]: line for line in sensitivities.lines(figures)}
    assert list(lines) == ["vdd", "temp", "clock"]

    # supply: +200 ppm at -20 mV, -200 ppm at +20 mV
    vdd = lines["vdd"]
    assert vdd["nominal_alpha"] == pytest.approx(1.1)
    assert (vdd["low"], vdd["high"]) == (-20, 20)
    assert vdd["df_low_ppm"] == pytest.approx(200)
    assert vdd["df_high_ppm"] == pytest.approx(-200)
    assert vdd["ppm_per_unit"] == pytest.approx(-10)
    assert vdd["reading_pct_per_unit"] == pytest.approx(-10e-6 / 1.1 * 100)

    # temperature: 1000 ppm over 10 C, and clock: 10000 ppm per %
    assert lines["temp"]["ppm_per_unit"] == pytest.approx(100)
    assert lines["clock"]["ppm_per_unit"] == pytest.approx(10000)
    assert lines["clock"]["reading_pct_per_unit"] == pytest.approx(1 / 1.1)


def test_floor(sensitivities):
    line = {"df_low_ppm": 5000, "df_high_ppm": -5000, "floor_ppm": 130}
    assert not sensitivities.near_floor(line)
    assert sensitivities.near_floor(line | {"df_high_ppm": -400})


def test_csv_has_header_line_and_every_column(sensitivities):
    figures = {point.name: run(10.0 + point.offset * 1e-3) for point in sensitivities.POINTS}
    text = sensitivities.csv_text(sensitivities.lines(figures), "written by a test")
    first, columns, *rows = text.splitlines()
    assert first == "# written by a test"
    assert columns.split(",") == sensitivities.COLUMNS
    assert len(rows) == 3


def test_missing_point_fails(sensitivities):
    figures = {"nominal": run(10.0), "vdd_1.78": run(10.0)}
    with pytest.raises(KeyError):
        sensitivities.lines(figures)
