#!/usr/bin/env python3
# capmon top-plate coupling report

from pathlib import Path

import harness
from capmon.netlist import coupling_differences, referred_coupling

CAPACITANCE = 50e-15
# S-to-VDD swing of X at tt, I/(f_clk C) = 0.34 uA/(50 MHz x 50 fF)
DELTA_V = 0.136
PHASES = ("PH1", "PH1B", "PH2", "PH2B")
SELECTS = ("SEL_I", "SELB_I")


def main():
    env = harness.environment()
    netlist = Path(env["netlist"])
    print(f"coupling: reading the extracted core from {netlist}", flush=True)

    # Difference of each line's coupling to T1 and to T2
    differences = coupling_differences(netlist.read_text(), PHASES + SELECTS)
    for line, value in differences.items():
        harness.emit(f"coupling_{line.lower()}_af", value * 1e18)

    # Refer to C through each line's swing
    # The select lines hold still while the plate swings by DELTA_V, so their weight is 1.
    swings = {line: env["vdd"] for line in PHASES}
    swings.update({line: DELTA_V for line in SELECTS})
    figure = referred_coupling(differences, swings, DELTA_V, CAPACITANCE)
    harness.emit("coupling_signed_pct", figure)
    harness.emit("coupling_pct", abs(figure))


if __name__ == "__main__":
    harness.run_bench(main)
