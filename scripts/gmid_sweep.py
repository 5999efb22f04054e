#!/usr/bin/env python3
"""gm/ID tables from the kit"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "nfet_01v8_lvt": "n",
    "pfet_01v8_lvt": "p",
}
LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 2.0

DECK = """gm/ID sweep {device} L={length}
.lib {library} {corner}
.temp {temp}
xm1 d g s b sky130_fd_pr__{device} w={width} l={length} ad={ad} as={ad} pd={pd} ps={pd}
vd d 0 {vd}
vg g 0 0
vs s 0 {vs}
vb b 0 {vs}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xm1.msky130_fd_pr__{device}[id] @m.xm1.msky130_fd_pr__{device}[gm] @m.xm1.msky130_fd_pr__{device}[gds] @m.xm1.msky130_fd_pr__{device}[cgg] @m.xm1.msky130_fd_pr__{device}[vth]
dc vg {vg_start} {vg_stop} {vg_step}
wrdata {out} @m.xm1.msky130_fd_pr__{device}[id] @m.xm1.msky130_fd_pr__{device}[gm] @m.xm1.msky130_fd_pr__{device}[gds] @m.xm1.msky130_fd_pr__{device}[cgg] @m.xm1.msky130_fd_pr__{device}[vth]
.endc
.end
"""


def sweep(device, length, corner, temp, vdd, folder):
    polarity = DEVICES[device]
    name = f"{device}_L{length:g}_{corner}_{temp:g}C"
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.dat"
    # PMOS: source and body at VDD, gate swept down from VDD
    if polarity == "n":
        vd, vs, start, stop = vdd / 2, 0.0, 0.0, vdd
    else:
        vd, vs, start, stop = vdd / 2, vdd, vdd, 0.0
    step = 0.005 if stop > start else -0.005
    ad = WIDTH * 0.29
    pd = 2 * (WIDTH + 0.29)
    deck.write_text(DECK.format(device=device, length=length, library=LIBRARY, corner=corner,
                                temp=temp, width=WIDTH, ad=ad, pd=pd, vd=vd, vs=vs,
                                vg_start=start, vg_stop=stop, vg_step=step, out=raw.name))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not raw.exists():
        sys.exit(f"gmid_sweep: ngspice failed on {deck}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(raw, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        sys.exit(f"gmid_sweep: short sweep in {raw}")
    vg, current, gm, gds, cgg, vth = data.T
    current = np.abs(current)
    vgs = np.abs(vg - vs)
    keep = current > 1e-13
    gm_id = np.where(keep, np.abs(gm) / np.maximum(current, 1e-30), np.nan)
    ft = np.abs(gm) / (2 * np.pi * np.maximum(np.abs(cgg), 1e-30))
    table = folder / f"{name}.csv"
    header = "vgs_V,id_A,id_per_um_A,gm_S,gm_id_per_V,gds_S,intrinsic_gain,cgg_F,ft_Hz,vth_V"
    rows = np.column_stack([vgs, current, current / WIDTH, np.abs(gm), gm_id, np.abs(gds),
                            np.abs(gm) / np.maximum(np.abs(gds), 1e-30), np.abs(cgg), ft, np.abs(vth)])
    np.savetxt(table, rows, delimiter=",", header=header, comments="", fmt="%.6e")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        for length in LENGTHS:
            if device.endswith("_lvt") and length < 0.35:
                continue
            table = sweep(device, length, args.corner, args.temp, args.vdd, folder)
            print(f"gmid_sweep: wrote {table}")


if __name__ == "__main__":
    main()
