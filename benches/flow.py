#!/usr/bin/env python3
# capmon_seq flow bench

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = PROJECT / "flow" / "run.sh"
CORNER_SCRIPT = PROJECT / "flow" / "corner.tcl"
SDC = PROJECT / "flow" / "capmon_seq.sdc"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
STEP_LINE = re.compile(r"^(\d_\w+)\s+(\d+)\s+(\d+)\b")
FIGURE_LINE = re.compile(r"^(setup_slack|hold_slack) = (\S+)$")


class BenchError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or PROJECT / "build" / "flow")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def flow_variables(work, names):
    command = [str(RUN_SCRIPT), "-s"] + [f"print-{name}" for name in names]
    run = subprocess.run(command, cwd=PROJECT, env=dict(os.environ, WORK_HOME=str(work)),
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"the flow's variables could not be read:\n{run.stdout}{run.stderr}")
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise BenchError(f"the flow gives no value for {', '.join(missing)}")
    return values


def run_flow(work):
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    log_path = work / "flow.log"
    say(f"running {RUN_SCRIPT.relative_to(PROJECT)} into {work}, log in {log_path}")
    start = time.monotonic()
    seen = set()
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(RUN_SCRIPT)], cwd=PROJECT, env=dict(os.environ, WORK_HOME=str(work)),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = STEP_LINE.match(line)
            if match and match.group(1) not in seen:
                seen.add(match.group(1))
                say(f"step {match.group(1)} took {match.group(2)} s")
        code = process.wait()
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code != 0:
        tail = "".join(log_path.read_text().splitlines(keepends=True)[-30:])
        raise BenchError(f"the flow failed with exit code {code}:\n{tail}")
    say(f"flow done in {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")


def read_metrics(path):
    if not path.is_file():
        raise BenchError(f"missing metrics file {path}")
    return json.loads(path.read_text())


def route_violations(log_dir):
    metrics = read_metrics(log_dir / "5_2_route.json")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise BenchError(f"no violation count after detailed routing in {log_dir / '5_2_route.json'}")
    return value


def report_size(log_dir):
    metrics = read_metrics(log_dir / "6_report.json")
    keys = ["finish__design__instance__count", "finish__design__instance__count__class:tap_cell",
            "finish__design__die__area", "finish__design__instance__area"]
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise BenchError(f"6_report.json lacks {', '.join(missing)}")
    count, taps, die, area = (metrics[key] for key in keys)
    say(f"{count - taps} cells and {taps} tap cells, {area:.0f} um^2 of cells in a die of {die:.0f} um^2")


def time_corner(work, results, corner, liberty):
    log_path = work / f"timing_{corner}.log"
    say(f"timing the routed design at {corner} with {Path(liberty).name}, log in {log_path}")
    env = dict(os.environ, CAPMON_RESULTS=str(results), CAPMON_LIB=liberty, CAPMON_SDC=str(SDC),
               CAPMON_CORNER=corner, CAPMON_LOG_DIR=str(work))
    with open(log_path, "w") as log:
        code = subprocess.run(["openroad", "-no_init", "-exit", str(CORNER_SCRIPT)], cwd=PROJECT, env=env,
                              stdout=log, stderr=subprocess.STDOUT).returncode
    text = log_path.read_text()
    if code != 0:
        tail = "".join(text.splitlines(keepends=True)[-20:])
        raise BenchError(f"openroad stopped with exit code {code} at {corner}:\n{tail}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice at {corner}")
            figures[match.group(1)] = float(match.group(2))
    for name in ("setup_slack", "hold_slack"):
        if name not in figures:
            raise BenchError(f"no {name} in {log_path}")
        # A slack of 1e30 means no path was timed.
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e6:
            raise BenchError(f"{name} at {corner} is {figures[name]}, so no path was timed")
    say(f"{corner}: setup slack {figures['setup_slack']:.3f} ns, hold slack {figures['hold_slack']:.3f} ns")
    return figures


def main():
    # run the flow from a clean work folder
    work = work_folder()
    run_flow(work)

    # find the routed design and the corner Liberty
    names = ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(work, names)
    results = Path(variables["RESULTS_DIR"])
    log_dir = Path(variables["LOG_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {results / name}")

    # count the routing violations and the cells
    violations = route_violations(log_dir)
    say(f"{violations} violations left after detailed routing")
    report_size(log_dir)

    # time each corner in its own session
    slacks = {}
    for corner in ("slow", "fast"):
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise BenchError(f"expected one {corner} Liberty file, got {libraries}")
        slacks[corner] = time_corner(work, results, corner, libraries[0])

    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold_slack']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
