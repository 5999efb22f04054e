#!/usr/bin/env python3
# capmon model sweep over dC/C at each corner

import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from capmon import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
STEPS = [k / 100 for k in range(1, 11)]
TARGET = ROOT / "doc" / "model_sweep.csv"


def frequencies(folder, corner, dcc):
    """Model frequencies at dC/C of 0, +dcc and -dcc from one Icarus run."""
    params = ROOT / "model" / "params" / f"{corner}.svh"
    values = model.icarus_frequencies(ROOT, params, dcc, folder)
    return dict(zip([0.0, dcc, -dcc], values))


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for corner in CORNERS:
            points = {}
            for dcc in STEPS:
                print(f"model-sweep: {corner} at dC/C +-{dcc:.2f}", flush=True)
                points.update(frequencies(folder, corner, dcc))
            fractions = sorted(points)
            for k, dcc in enumerate(fractions):
                # step alpha toward the next point up
                if k + 1 < len(fractions):
                    step = math.log(points[fractions[k + 1]] / points[dcc]) / math.log(
                        (1 + fractions[k + 1]) / (1 + dcc))
                    step_text = f"{step:.5f}"
                else:
                    step_text = ""
                rows.append(f"{corner},{dcc:+.2f},{points[dcc] / 1e6:.6f},{step_text}")

    TARGET.write_text(
        f"# written by scripts/model_sweep.py (make model-sweep) from model/params at commit {commit};"
        f" real-number model in Icarus\n"
        "corner,dcc,f_mhz,step_alpha\n" + "\n".join(rows) + "\n")
    print(f"model-sweep: wrote {TARGET.relative_to(ROOT)} ({len(rows)} points)", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model-sweep: {error}", file=sys.stderr)
        sys.exit(1)
