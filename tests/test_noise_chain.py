# Tests of the noise testbench's netlist helpers and gate transfer

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from capmon.netlist import NetlistError, node_path, ring_bias_chain

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def case(cases, name):
    return (cases / name).read_text()


def test_s_node_in_both_netlist_styles(cases):
    assert node_path(case(cases, "core_schematic_style.spice"), "xcore", "S") == "xcore.s"
    assert node_path(case(cases, "core_schematic_style.spice"), "xcore", "SU") == "xcore.xbias.su"
    assert node_path(case(cases, "core_extracted_style.spice"), "xcore", "S") == "xcore.s"
    assert node_path(case(cases, "core_extracted_style.spice"), "xcore", "SU") == "xcore.xbias_su"


def test_port_is_not_an_inner_node(cases):
    with pytest.raises(NetlistError, match="port"):
        node_path(case(cases, "core_schematic_style.spice"), "xcore", "VBN")


def test_project_ring_chain_keeps_legs_filters_and_starve_devices():
    text, ports = ring_bias_chain((ROOT / "netlist" / "capmon_ring.spice").read_text())
    names = {line.split()[0].lower() for line in text.splitlines()[1:-1]}
    assert {"xmn_leg", "xmp_leg", "xmn_ring", "xmp_ring", "xc_vn_filter", "xr_rail"} <= names
    assert {f"xmn_starve{stage}" for stage in (1, 2, 3)} <= names
    assert not names & {"xmn_a1", "xmp_b2", "xc_a3", "xmp_latch_a1", "xmp_inv1"}
    assert ports[:6] == ["bottom1", "bottom2", "bottom3", "top1", "top2", "top3"]
    assert "xmn_starve2 bottom2 vn_ring vss vss" in text
    assert "xmn_latch_starve2 hold_n vn_ring vss vss" in text


def test_ring_chain_takes_in_the_middle_of_a_stacked_leg():
    ring = "\n".join([".subckt capmon_ring VDD VSS VBP VBN OUT",
                      "xmn_lega vp_filter VBN LEG_MID VSS sky130_fd_pr__nfet_01v8 w=2 l=20",
                      "xmn_legb LEG_MID VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20",
                      "xmp_filter vp_filter vp_filter VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1 l=4",
                      "xmp_copy vn_ring vp_filter VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1 l=4",
                      "xmn_ring vn_ring vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4"]
                     + [f"xmn_starve{stage} bottom{stage} vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4"
                        for stage in (1, 2, 3)]
                     + [f"xmp_starve{stage} top{stage} vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=7 l=4"
                        for stage in (1, 2, 3)]
                     + ["xmn_a1 a1 a3 bottom1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                        ".ends capmon_ring", ""])
    text, _ = ring_bias_chain(ring)
    assert "xmn_legb leg_mid vbn vss vss" in text
    assert "xmn_a1" not in text


def test_ring_chain_without_six_starve_devices_fails():
    ring = """.subckt capmon_ring VDD VSS VBP VBN OUT
xmn_leg vp_filter VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6
xmn_starve1 bottom1 vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4
.ends capmon_ring
"""
    with pytest.raises(NetlistError, match="expected bottom1"):
        ring_bias_chain(ring)


def test_flicker_gate_pair_variance_does_not_fall_with_the_gate():
    import noise

    frequency = np.geomspace(0.1, 1e8, 181)
    density = np.sqrt(1e-10 / frequency)
    short = noise.gate_pair_variance(frequency, density, 300e-6)
    long = noise.gate_pair_variance(frequency, density, 3e-3)
    # a 1/f spectrum S/f gives 4 ln 2 S for any gate, twice the Allan variance
    assert short == pytest.approx(4 * math.log(2) * 1e-10, rel=0.02)
    assert long == pytest.approx(short, rel=0.02)


def test_white_gate_pair_variance_falls_with_the_gate():
    import noise

    frequency = np.geomspace(0.1, 1e8, 181)
    density = np.full_like(frequency, 1e-6)
    # white noise S gives S / T, twice the Allan variance S / (2 T)
    assert noise.gate_pair_variance(frequency, density, 300e-6) == pytest.approx(1e-12 / 300e-6, rel=0.02)
