#!/usr/bin/env python3
"""Time taken by each testbench of the last signoff run of a configuration"""

import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"ngspice took ([0-9.]+) s CPU")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py signoff/NAME.toml")
    name = Path(sys.argv[1]).stem
    spec = Path("build/signoff") / name / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_times: {spec} is missing, so signoff run wrote no testbench runs")

    # collect each run folder's span of file times and its reported CPU time
    print(f"{'testbench':<12} {'runs':>5} {'wall s, sum':>12} {'wall s, longest':>16} {'ngspice CPU s':>14}")
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = []
        cpu = 0.0
        # each corner or sample is one folder under the testbench, and a flow keeps its own below it
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            files = [path for path in run.rglob("*") if path.is_file()]
            if not files:
                continue
            times = [path.stat().st_mtime for path in files]
            spans.append(max(times) - min(times))
            for log in run.glob("*.log"):
                cpu += sum(float(value) for value in CPU_LINE.findall(log.read_text(errors="replace")))
        if not spans:
            continue
        total += sum(spans)
        cpu_text = f"{cpu:14.0f}" if cpu else f"{'(none printed)':>14}"
        print(f"{bench.name:<12} {len(spans):5d} {sum(spans):12.0f} {max(spans):16.0f} {cpu_text}")
    print(f"{'all':<12} {'':5} {total:12.0f}")


if __name__ == "__main__":
    main()
