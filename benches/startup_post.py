#!/usr/bin/env python3
# capmon start-up measurement

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from capmon import measure  # noqa: E402
from capmon.wave import read_wrdata  # noqa: E402

WINDOW_PERIODS = 20
# the final run's last two windows must agree this closely
SETTLED = 0.01


def printed(log, name):
    """A value that the deck echoed into its log."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = ...' line in run.log, found {len(found)}")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    ramp_us = printed(log, "startup_ramp_us")
    clk_start_us = printed(log, "startup_clk_start_us")
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / "startup.dat", breakpoints=True)
    t = wave["time"]

    # Take the final frequency from the same sample's second run, over its last 20 periods
    final = read_wrdata(folder / "final.dat", breakpoints=True)
    rising = measure.crossings(final["time"], final["v(pad)"], vdd / 2)
    if rising.size < 2 * WINDOW_PERIODS + 1:
        raise ValueError(f"final run has only {rising.size} rising edges, too few for two windows")
    last = rising[-WINDOW_PERIODS - 1:]
    before = rising[-2 * WINDOW_PERIODS - 1:-WINDOW_PERIODS]
    f_final = WINDOW_PERIODS / (last[-1] - last[0])
    f_before = WINDOW_PERIODS / (before[-1] - before[0])
    if abs(f_before / f_final - 1) > SETTLED:
        raise ValueError(f"the final run's last two windows differ by "
                         f"{100 * (f_before / f_final - 1):.3g}%, so it ends before the ring settles")

    # Find when the macro stays within 10%
    t_ref = max(ramp_us, clk_start_us) * 1e-6
    t_k, f_k = measure.period_frequency(t, wave["v(pad)"], vdd / 2)
    try:
        t90 = measure.t90(t_k, f_k, t_ref, f_final)
    except measure.NeverSettled as error:
        print(f"startup: {error}")
        t90 = t[-1] - t_ref
        print("startup: t90_us below is the whole record after the reference time, a lower bound")
    print(f"t90_us = {t90 * 1e6:.6g}")
    print(f"f_final_mhz = {f_final / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the bench non-zero
        print(f"startup error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
