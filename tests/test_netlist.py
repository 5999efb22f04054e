# Tests of the MIM capacitor resize

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from capmon.netlist import (NetlistError, c2_element, c2_units, coupling_differences, devices,
                            referred_coupling, resize_instance, resized_width, spice_number,
                            start_injector)

ROOT = Path(__file__).resolve().parents[1]
PHASES = ("PH1", "PH1B", "PH2", "PH2B")
SELECTS = ("SEL_I", "SELB_I")

CORE = """\
* capmon core excerpt
.subckt capmon_core vdd vss sel out
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 MF=1 m=1
XC2 n2 vss
+ sky130_fd_pr__cap_mim_m3_1
* sizes follow
+ W=3.39u L=3.39u m=1 $ second unit
XM1 n1 sel n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends capmon_core
.control
XC1 is not an instance here
.endc
.end
"""


def width_of(text, instance):
    for line in text.splitlines():
        if line.split() and line.split()[0].lower() == instance.lower():
            match = re.search(r"\bw=(\S+)", line, re.IGNORECASE)
            if match:
                return match.group(1)
    raise AssertionError(f"no w= on {instance}")


@pytest.mark.parametrize("dw", [0.15, 0.245, 0.055])
@pytest.mark.parametrize("dcc", [0.01, -0.01, 0.0025])
def test_resized_width_changes_total_by_dcc(dw, dcc):
    w, l = 3.39, 3.39
    width = resized_width(w, l, dw, dcc)
    unit = (w + dw) * (l + dw)
    total = unit + (width + dw) * (l + dw)
    assert total / (2 * unit) - 1 == pytest.approx(dcc, rel=1e-12)


def test_resized_width_known_values():
    assert resized_width(5.0, 5.0, 0.15, 0.01) == pytest.approx(5.103)
    assert resized_width(5.0, 5.0, 0.15, 0.01, units=1) == pytest.approx(5.0515)
    assert resized_width(5.0, 8.0, 0.15, -0.01) == pytest.approx(4.897)
    assert resized_width(5.0, 5.0, 0.15, 0.0) == pytest.approx(5.0)


def test_resized_width_rejects_bad_sizes():
    with pytest.raises(NetlistError, match="whole capacitor"):
        resized_width(3.0, 3.0, 0.15, -0.5)
    with pytest.raises(NetlistError, match="units"):
        resized_width(3.0, 3.0, 0.15, 0.01, units=0)
    with pytest.raises(NetlistError, match="no area"):
        resized_width(-0.2, 3.0, 0.15, 0.01)


def test_resize_plain_number():
    text = resize_instance(CORE, "XC1", 0.01)
    assert width_of(text, "XC1") == "3.4608"
    assert "l=3.39 MF=1 m=1\n" in text
    changed = [a for a, b in zip(CORE.splitlines(), text.splitlines()) if a != b]
    assert changed == ["XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 MF=1 m=1"]


def test_resize_continued_line_keeps_suffix():
    text = resize_instance(CORE, "xc2", -0.01, dw=0.245)
    assert "+ W=3.3173u L=3.39u m=1 $ second unit\n" in text
    assert text.count("\n") == CORE.count("\n")
    assert resize_instance(CORE, "XC1", 0.0).splitlines()[2] == CORE.splitlines()[2]


def test_resize_sign_and_units():
    grown = float(width_of(resize_instance(CORE, "XC1", 0.01), "XC1"))
    shrunk = float(width_of(resize_instance(CORE, "XC1", -0.01), "XC1"))
    single = float(width_of(resize_instance(CORE, "XC1", 0.01, units=1), "XC1"))
    assert grown > 3.39 > shrunk
    assert grown - 3.39 == pytest.approx(2 * (single - 3.39))


@pytest.mark.parametrize("text, instance, message", [
    (CORE, "XC9", "no instance named XC9"),
    (CORE + "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n", "XC1", "appears 2 times"),
    (CORE, "XM1", "XM1 is a sky130_fd_pr__nfet_01v8, not a sky130_fd_pr__cap_mim_m3_1"),
    ("XC1 a b nokit__cap_mim w=2 l=2\n", "XC1", "not a sky130_fd_pr__cap_mim_m3_1"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=2 MF=1\n", "XC1", "no l= parameter"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 l=2\n", "XC1", "no w= parameter"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=2 w=3 l=2\n", "XC1", "given 2 times"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 w={wcap} l=2\n", "XC1", "not a plain number"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=3.39e-6 l=2\n", "XC1", "reads as metres"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=3n l=2\n", "XC1", "not a plain number"),
    ("+ w=2\nXC1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n", "XC1", "continues nothing"),
])
def test_resize_errors(text, instance, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        resize_instance(text, instance, 0.01)


def test_resize_spaced_equals():
    text = resize_instance("XC1 a b sky130_fd_pr__cap_mim_m3_1 w = 5 l = 5\n", "xc1", 0.01)
    assert text == "XC1 a b sky130_fd_pr__cap_mim_m3_1 w = 5.103 l = 5\n"


# Finding C2 and the injector by their nets

def case(cases, name):
    return (cases / name).read_text()


def project_schematic():
    # Join the block files as signoff does, without their includes
    text = ""
    for cell in ("capmon_bias", "capmon_pair", "capmon_core"):
        lines = (ROOT / "netlist" / f"{cell}.spice").read_text().splitlines(keepends=True)
        text += "".join(line for line in lines if not line.lower().startswith(".include"))
    return text


def test_flattened_net_names(cases):
    found = {device.path: device for device in devices(case(cases, "core_schematic_style.spice"))}
    assert found["xpair.xc2a"].nodes == ("xpair_t2", "vss")
    assert found["xbias.xmsi"].nodes == ("vbp", "xbias_su", "vss", "vss")
    assert found["xbias.xmsi"].subckt == "capmon_bias"
    assert found["cw_s"].nodes == ("s", "vss") and found["cw_s"].value == "2f"


@pytest.mark.parametrize("name, units, element, injector", [
    ("core_schematic_style.spice", ["xc2a", "xc2b"], "@c.xdut.xcore.xpair.xc2a.c1[capacitance]",
     "@m.xcore.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]"),
    ("core_extracted_style.spice", ["X17", "X29"], "@c.xdut.xcore.x17.c1[capacitance]",
     "@m.xcore.x52.msky130_fd_pr__nfet_01v8[id]"),
])
def test_c2_and_injector_known(cases, name, units, element, injector):
    text = case(cases, name)
    assert [device.name for device in c2_units(text)] == units
    unit, path = c2_element(text, "xdut.xcore", units=2)
    assert (unit.name, path) == (units[0], element)
    assert c2_element(text, "XDUT.XCORE.")[1] == element
    assert start_injector(text, "xcore")[1] == injector


def test_project_schematic_keeps_the_harness_paths():
    text = project_schematic()
    assert c2_element(text, "xdut.xcore", units=2)[1] == "@c.xdut.xcore.xpair.xc2a.c1[capacitance]"
    assert start_injector(text, "xcore")[1] == "@m.xcore.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]"


def test_resize_found_unit_in_flat_netlist(cases):
    text = case(cases, "core_extracted_style.spice")
    unit, _ = c2_element(text, "xdut.xcore", units=2)
    resized = resize_instance(text, unit.name, 0.01, units=2, subckt=unit.subckt)
    changed = [(a, b) for a, b in zip(text.splitlines(), resized.splitlines()) if a != b]
    assert changed == [("+ l=3.39 w=3.39 m=1", "+ l=3.39 w=3.4608 m=1")]

    # X17 is also a device of the clock generator, so only the scoped edit is unambiguous
    with pytest.raises(NetlistError, match="appears 2 times"):
        resize_instance(text, unit.name, 0.01)
    with pytest.raises(NetlistError, match="no subcircuit capmon_ring"):
        resize_instance(text, unit.name, 0.01, subckt="capmon_ring")
    with pytest.raises(NetlistError, match="no instance named X29 in the netlist of capmon_clkgen"):
        resize_instance(text, "X29", 0.01, subckt="capmon_clkgen")


def test_resize_found_unit_in_schematic(cases):
    text = case(cases, "core_schematic_style.spice")
    unit, _ = c2_element(text, "xdut.xcore", units=2)
    resized = resize_instance(text, unit.name, -0.01, units=2, subckt=unit.subckt)
    assert "xc2a T2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.3192 l=3.39\n" in resized


def edit(text, old, new):
    assert old in text, old
    return text.replace(old, new)


@pytest.mark.parametrize("change, call, message", [
    (("capmon_core", "capmon_top"), "c2", "no subcircuit capmon_core"),
    (("xpair_t2", "xpair_top2"), "c2", "no net T2 in capmon_core"),
    (("X40 VBP VBN", "X40 xring_t2 VBN"), "c2", "net T2 is ambiguous in capmon_core"),
    (("X29 xpair_t2", "X29 xpair_t1"), "count",
     "expected 2 units of C2 in capmon_core, found 1 (X17)"),
    (("X52 VBP xbias_su", "X52 VBN xbias_su"), "injector", "no nfet in capmon_core has its gate"),
    (("X40 VBP VBN", "X40 VBP xbias_su"), "injector",
     "injector is ambiguous in capmon_core: X40, X52"),
    (("xbias_su", "xbias_start"), "injector", "no net SU in capmon_core"),
    ((".ends capmon_core", ""), "c2", "has no .ends"),
    (("X17 xpair_t2 VSS\n", "X17\n"), "c2", "X17 has too few nodes"),
])
def test_flat_lookups_fail_clearly(cases, change, call, message):
    text = edit(case(cases, "core_extracted_style.spice"), *change)
    with pytest.raises(NetlistError, match=re.escape(message)):
        if call == "c2":
            c2_units(text)
        elif call == "count":
            c2_element(text, "xdut.xcore", units=2)
        else:
            start_injector(text, "xcore")


@pytest.mark.parametrize("change, message", [
    (("xc2a T2", "xc2a T3"), "expected 2 units of C2 in capmon_core, found 1 (xc2b)"),
    (("xc2a T2 VSS", "xc2a T1 VSS"), "found 1 (xc2b)"),
    (("xpair VDD VSS S PH1", "xpair VDD VSS PH1"), "xpair has 7 nodes, capmon_pair has 8 ports"),
    (("xc2a T2 VSS sky130_fd_pr__cap_mim_m3_1", "xc2a"), "xc2a has too few nodes"),
])
def test_schematic_lookups_fail_clearly(cases, change, message):
    text = edit(case(cases, "core_schematic_style.spice"), *change)
    with pytest.raises(NetlistError, match=re.escape(message)):
        c2_element(text, "xdut.xcore", units=2)


def test_schematic_without_units_fails(cases):
    text = case(cases, "core_schematic_style.spice").replace("T2 VSS sky130_fd_pr__cap_mim_m3_1",
                                                             "T2 VSS sky130_fd_pr__cap_other")
    with pytest.raises(NetlistError, match="no sky130_fd_pr__cap_mim_m3_1 in capmon_core has"):
        c2_units(text)


# Coupling of the phase and select lines to the top plates

SWINGS = dict({line: 1.8 for line in PHASES}, **{line: 0.136 for line in SELECTS})


@pytest.mark.parametrize("token, value", [
    ("6.5852e-16", 6.5852e-16), ("20a", 20e-18), ("340aF", 340e-18), ("0.352fF", 0.352e-15),
    ("2p", 2e-12), ("1.5MEG", 1.5e6), ("3m", 3e-3), ("-4.0", -4.0),
])
def test_spice_numbers(token, value):
    assert spice_number(token) == pytest.approx(value)


@pytest.mark.parametrize("token", ["f1", "", "1e", "abc", "340x", "2pp"])
def test_spice_number_garbled(token):
    with pytest.raises(NetlistError, match="not a SPICE number"):
        spice_number(token)


def test_coupling_known_answer(cases):
    differences = coupling_differences(case(cases, "coupling_small.spice"), PHASES + SELECTS)
    in_af = {line: value * 1e18 for line, value in differences.items()}
    assert in_af == pytest.approx({"PH1": 5, "PH1B": 0, "PH2": 0, "PH2B": -20, "SEL_I": 10,
                                   "SELB_I": -12})

    # (5 - 20) aF x 1.8/0.136 + (10 - 12) aF, over 50 fF
    figure = referred_coupling(differences, SWINGS, 0.136, 50e-15)
    assert figure == pytest.approx(100 * (-15e-18 * 1.8 / 0.136 - 2e-18) / 50e-15)
    assert figure == pytest.approx(-0.401059, abs=1e-6)


def test_coupling_sign_follows_the_plates(cases):
    text = case(cases, "coupling_small.spice")
    swapped = text.replace("xpair_t1", "xpair_tmp").replace("xpair_t2", "xpair_t1")
    swapped = swapped.replace("xpair_tmp", "xpair_t2")
    forward = coupling_differences(text, PHASES + SELECTS)
    backward = coupling_differences(swapped, PHASES + SELECTS)
    assert backward == pytest.approx({line: -value for line, value in forward.items()})
    assert referred_coupling(backward, SWINGS, 0.136, 50e-15) == pytest.approx(0.401059, abs=1e-6)


def test_coupling_on_project_style_extraction(cases):
    differences = coupling_differences(case(cases, "core_extracted_style.spice"), PHASES + SELECTS)
    assert differences["PH2B"] == pytest.approx(-21e-18)
    assert differences["SEL_I"] == pytest.approx(0.5e-18)


@pytest.mark.parametrize("change, message", [
    (("PH2B", "PH3B"), "no net PH2B in capmon_core"),
    (("xpair_t1", "xpair_c1"), "no net T1 in capmon_core"),
    (("xpair_sel_i 340aF", "xpair_sel_i"), "capacitor C5 of capmon_core has no value"),
    (("xpair_sel_i 340aF", "xpair_sel_i 340x"), "'340x' is not a SPICE number"),
])
def test_coupling_missing_or_garbled_fails(cases, change, message):
    text = edit(case(cases, "coupling_small.spice"), *change)
    with pytest.raises(NetlistError, match=re.escape(message)):
        coupling_differences(text, PHASES + SELECTS)


def test_coupling_needs_an_extracted_netlist(cases):
    with pytest.raises(NetlistError, match="so the netlist is not extracted"):
        coupling_differences(case(cases, "core_schematic_style.spice"), PHASES + SELECTS)


def test_referred_coupling_needs_every_swing():
    with pytest.raises(NetlistError, match="no swing given for PH2B"):
        referred_coupling({"PH2B": 1e-17}, {"PH1": 1.8}, 0.136, 50e-15)
    with pytest.raises(NetlistError, match="must be positive"):
        referred_coupling({"PH1": 1e-17}, {"PH1": 1.8}, 0.0, 50e-15)


def run_coupling_bench(netlist, folder):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=os.devnull,
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    command = [sys.executable, str(ROOT / "benches" / "coupling.py")]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_coupling_bench_prints_figures(cases, tmp_path):
    result = run_coupling_bench(cases / "coupling_small.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["coupling_pct"]) == pytest.approx(0.401059, abs=1e-6)
    assert float(figures["coupling_signed_pct"]) == pytest.approx(-0.401059, abs=1e-6)
    assert float(figures["coupling_ph2b_af"]) == pytest.approx(-20)
    assert float(figures["coupling_selb_i_af"]) == pytest.approx(-12)


def test_coupling_bench_fails_on_schematic(cases, tmp_path):
    result = run_coupling_bench(cases / "core_schematic_style.spice", tmp_path)
    assert result.returncode != 0
    assert "not extracted" in result.stderr
    assert "coupling_pct" not in result.stdout
