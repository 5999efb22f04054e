#!/usr/bin/env python3
# capmon sequencer bench

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
RTL = ROOT / "rtl" / "capmon_seq.sv"
MODEL = ROOT / "model" / "capmon_model.sv"
TESTBENCH = ROOT / "rtl" / "tb"

# dC/C and gate length in reference cycles of the pair runs
PAIRS = [(-0.02, 1000), (-0.01, 400), (0.0, 1000), (0.01, 700), (0.02, 1000)]
PRODUCTION_GATE = 15000
FAULT_GATE = 600
WORKERS = 2

SUMMARY = re.compile(r"^summary (\S+) checks=(\d+) failures=(\d+)(?: unknowns=(\d+))?$", re.M)
FAIL = re.compile(r"^FAIL ", re.M)


class BenchError(RuntimeError):
    pass


def percent(dcc):
    return f"{100 * dcc:+.0f}" if dcc else "0"


def cases():
    """Every run as (name, top, corner, parameters), the longest first."""
    runs = []
    for corner in CORNERS:
        runs.append((f"{corner}_dcc+2_gate{PRODUCTION_GATE}", "capmon_seq_tb", corner,
                     {"DCC": 0.02, "GATE": PRODUCTION_GATE}))
    for corner in CORNERS:
        runs.append((f"{corner}_faults", "capmon_seq_tb", corner,
                     {"DCC": 0.01, "GATE": FAULT_GATE, "FAULTS": 1}))
        runs.append((f"{corner}_reset", "capmon_seq_reset_tb", corner, {"DCC": 0.02, "GATE": 1000}))
        for dcc, gate in PAIRS:
            runs.append((f"{corner}_dcc{percent(dcc)}_gate{gate}", "capmon_seq_tb", corner,
                         {"DCC": dcc, "GATE": gate}))
    return runs


def run_case(work, case):
    name, top, corner, parameters = case
    params = ROOT / "model" / "params" / f"{corner}.svh"
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"

    # compile
    command = ["iverilog", "-g2012", "-o", str(image), f'-DCAPMON_PARAMS="{params}"',
               "-I", str(TESTBENCH), "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(MODEL), str(TESTBENCH / f"{top}.sv"), str(RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{result.stdout}{result.stderr}")

    # simulate
    result = subprocess.run(["vvp", "-n", str(image), f"+case={name}"],
                            capture_output=True, text=True, cwd=work)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp ended with status {result.returncode}, see {log}")

    # read the summary
    summaries = SUMMARY.findall(result.stdout)
    if len(summaries) != 1 or summaries[0][0] != name:
        raise BenchError(f"{name}: no summary line of its own in {log}")
    _, checks, failures, unknowns = summaries[0]
    checks, failures = int(checks), int(failures)
    if checks == 0:
        raise BenchError(f"{name}: no checks ran")
    if failures != len(FAIL.findall(result.stdout)):
        raise BenchError(f"{name}: {failures} failures summed, but a different number printed")
    if top == "capmon_seq_reset_tb" and unknowns == "":
        raise BenchError(f"{name}: no count of unknown output bits")
    lines = [line for line in result.stdout.splitlines()
             if line and not line.startswith("summary") and "$finish" not in line]
    return name, checks, failures, int(unknowns or 0), lines


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for path in [RTL, MODEL, TESTBENCH / "capmon_seq_tb.sv", TESTBENCH / "capmon_seq_reset_tb.sv",
                 TESTBENCH / "capmon_seq_checks.svh"]:
        if not path.is_file():
            raise BenchError(f"{path} missing")
    for corner in CORNERS:
        params = ROOT / "model" / "params" / f"{corner}.svh"
        if not params.is_file():
            raise BenchError(f"parameter file {params} missing")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer")
    work.mkdir(parents=True, exist_ok=True)
    runs = cases()
    print(f"sequencer: {len(runs)} runs over {', '.join(CORNERS)} in {work}", flush=True)

    # run two at a time, reporting each as it ends
    started = time.monotonic()
    failures = 0
    unknowns = 0
    errors = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_case, work, case) for case in runs]
        for future in futures:
            try:
                name, checks, failed, unknown, lines = future.result()
            except BenchError as error:
                errors.append(str(error))
                print(f"bench error: {error}", flush=True)
                continue
            for line in lines:
                print(f"  {line}", flush=True)
            print(f"{name}: {checks} checks, {failed} failed", flush=True)
            failures += failed
            unknowns += unknown

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sequencer: {time.monotonic() - started:.1f} s wall, "
          f"{cpu.ru_utime + cpu.ru_stime:.1f} s CPU in iverilog and vvp", flush=True)
    if errors:
        raise BenchError(f"{len(errors)} of {len(runs)} runs could not be judged")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
