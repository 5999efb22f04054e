# Tests of the MIM capacitor resize

import re

import pytest

from capmon.netlist import NetlistError, resize_instance, resized_width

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
