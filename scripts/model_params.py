#!/usr/bin/env python3
# capmon model parameter files from the model_fit testbench

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]


def fit_corner(signoff, corner):
    out = ROOT / "build" / "signoff" / f"model_params_{corner}"
    command = ["signoff" if signoff is None else signoff, "sim", "signoff/capmon.toml", "model_fit",
               "--corner", corner, "--out", str(out.relative_to(ROOT))]
    print(f"model-params: {' '.join(command)}", flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, end="", flush=True)
    if run.returncode != 0:
        raise RuntimeError(f"model_fit failed at {corner}:\n{run.stderr}")
    fitted = out / "spec" / "model_fit" / corner / "model_fit_params.svh"
    if not fitted.is_file():
        raise RuntimeError(f"model_fit at {corner} wrote no {fitted.name}")
    return command, fitted.read_text()


def main():
    parser = argparse.ArgumentParser(description="write model/params/CORNER.svh from block fits")
    parser.add_argument("--signoff", default=None)
    args = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()

    # fit every corner side by side
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        results = dict(zip(CORNERS, pool.map(lambda corner: fit_corner(args.signoff, corner), CORNERS)))

    # replace the bench's source line with the command and commit that made the file
    for corner, (command, text) in results.items():
        lines = text.splitlines()
        source = (f"written by scripts/model_params.py (make model-params) from "
                  f"`{' '.join(command[:6])}` at commit {commit}{' with local changes' if dirty else ''}")
        lines[1] = f"// {source}"
        target = ROOT / "model" / "params" / f"{corner}.svh"
        target.write_text("\n".join(lines) + "\n")
        print(f"model-params: wrote {target.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model-params: {error}", file=sys.stderr)
        sys.exit(1)
