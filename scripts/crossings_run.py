#!/usr/bin/env python3
# Crossings and start-up mismatch runs

import argparse
import csv
import datetime
import json
import os
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "crossings/capmon_crossings.toml"
CROSSINGS = ["ff_hot_low_vdd", "ss_hot_low_vdd", "ff_cold_high_vdd", "sf_cold", "sf_hot", "fs_cold", "fs_hot",
             "ss_cold_passives_low", "ff_hot_passives_high"]
BLOCK_BENCHES = ["clkgen", "ring", "core"]
STARTUP_CORNERS = ["tt", "ss_cold"]
STARTUP_CASES = [(1, 0), (1, 5), (10, 0), (10, 5)]
GAIN_CROSSING = "ff_cold_high_vdd"
GAIN_SAMPLES = 30
LOGS = Path("build/crossings")
RECORD = LOGS / "runs.json"


class Job:
    def __init__(self, name, benches, corner, cores=1, extra=(), after=(), flexible=False, most=2):
        self.name = name
        self.most = most
        self.benches = benches
        self.corner = corner
        self.cores = cores
        self.extra = list(extra)
        self.after = list(after)
        self.flexible = flexible
        self.process = None
        self.entry = {"name": name, "benches": benches, "corner": corner, "out": str(self.out),
                      "log": str(LOGS / f"{name}.log")}

    @property
    def out(self):
        return Path("build/signoff") / f"crossings_{self.name}"

    def command(self, signoff, cores):
        # The function bench runs its two transients side by side itself, so signoff runs one at a time.
        runs = cores if self.flexible else 1
        return [signoff, "sim", CONFIG, *self.benches, "--corner", self.corner, *self.extra,
                "-j", str(runs), "--out", str(self.out)]


def crossing_temperatures():
    """Temperature of each crossing, from the crossings configuration."""
    corners = tomllib.loads(Path(CONFIG).read_text()).get("corner", [])
    return {corner["name"]: corner["temp"] for corner in corners}


def plan():
    # Name each crossing's temperature, or signoff would also run the function testbench at
    # the -40 C of row function_fast_cold there, a point that no table reads.
    temperatures = crossing_temperatures()
    jobs = [Job(f"function_{corner}", ["function"], corner, cores=2, extra=["--at", f"temp={temperatures[corner]:g}"])
            for corner in CROSSINGS]

    # nominal start-up cases, then mismatch at each corner's slowest case
    for corner in STARTUP_CORNERS:
        cases = []
        for ramp_us, clk_start_us in STARTUP_CASES:
            name = f"startup_{corner}_ramp_{ramp_us}_clk_{clk_start_us}"
            cases.append(name)
            job = Job(name, ["startup"], corner, extra=["--samples", "0", "--at", f"ramp_us={ramp_us}",
                                                        "--at", f"clk_start_us={clk_start_us}"])
            job.case = (ramp_us, clk_start_us)
            jobs.append(job)
        jobs.append(Job(f"startup_mismatch_{corner}", ["startup_mismatch"], corner, after=cases, flexible=True))

    # the core's gain under mismatch where alpha is lowest, from the offset testbench's samples
    jobs.append(Job(f"offset_mismatch_{GAIN_CROSSING}", ["offset"], GAIN_CROSSING,
                    extra=["--samples", str(GAIN_SAMPLES)], flexible=True, most=6))

    jobs += [Job(f"blocks_{corner}", BLOCK_BENCHES, corner) for corner in CROSSINGS]
    return jobs


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def startup_value(out):
    path = out / "spec" / "values.csv"
    if not path.is_file():
        return None
    with open(path, newline="") as handle:
        values = [float(record["value"]) for record in csv.DictReader(handle) if record["row"] == "startup"]
    return values[0] if len(values) == 1 else None


def slowest_case(job, jobs):
    """The --at words of the nominal case with the longest t90_us, or None if one has no figure."""
    found = []
    for name in job.after:
        value = startup_value(jobs[name].out)
        if value is None:
            return None
        found.append((value, jobs[name].case))
    value, (ramp_us, clk_start_us) = max(found)
    job.entry["slowest_nominal_t90_us"] = value
    return ["--at", f"ramp_us={ramp_us}", "--at", f"clk_start_us={clk_start_us}"]


def save(jobs, earlier):
    """Write this invocation's runs over the record of earlier ones."""
    entries = dict(earlier)
    entries |= {job.name: job.entry for job in jobs.values() if "command" in job.entry or "skipped" in job.entry}
    RECORD.write_text(json.dumps(list(entries.values()), indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description="run the crossings and the start-up mismatch samples")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("only", nargs="*", help="run only jobs whose names start with these")
    args = parser.parse_args()
    LOGS.mkdir(parents=True, exist_ok=True)

    jobs = {job.name: job for job in plan()}
    earlier = {entry["name"]: entry for entry in json.loads(RECORD.read_text())} if RECORD.is_file() else {}
    waiting = [job for job in jobs.values() if not args.only or any(job.name.startswith(word) for word in args.only)]
    running, failed = [], []
    print(f"crossings: {len(waiting)} runs on {args.cores} cores", flush=True)

    # stop every started run on an interrupt
    def stop(number, frame):
        for job in running:
            os.killpg(job.process.pid, signal.SIGTERM)
        sys.exit(f"crossings: stopped, {len(running)} runs ended")
    signal.signal(signal.SIGINT, stop)
    signal.signal(signal.SIGTERM, stop)

    while waiting or running:
        # collect finished runs
        for job in list(running):
            code = job.process.poll()
            if code is None:
                continue
            running.remove(job)
            job.entry["exit"] = code
            job.entry["finished"] = now()
            print(f"crossings: {job.name} finished, exit {code}", flush=True)
            save(jobs, earlier)

        # start what fits, in plan order
        free = args.cores - sum(job.entry["cores"] for job in running)
        for job in list(waiting):
            if any(jobs[name] in waiting or jobs[name] in running for name in job.after):
                continue
            cores = min(free, job.most) if job.flexible else job.cores
            if cores < 1 or cores > free:
                continue
            if job.after:
                words = slowest_case(job, jobs)
                if words is None:
                    waiting.remove(job)
                    job.entry["skipped"] = "a nominal start-up case has no t90_us, so the slowest case is unknown"
                    failed.append(job.name)
                    print(f"crossings: {job.name} not run: {job.entry['skipped']}", flush=True)
                    save(jobs, earlier)
                    continue
                job.extra = words
            command = job.command(args.signoff, cores)
            job.entry |= {"command": " ".join(command), "started": now(), "cores": cores}
            with open(job.entry["log"], "w") as log:
                job.process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
            waiting.remove(job)
            running.append(job)
            free -= cores
            print(f"crossings: {job.name} started on {cores} cores: {job.entry['command']}", flush=True)
            save(jobs, earlier)
        time.sleep(5)

    # Misses are findings for the table. A run that wrote no values at all
    # is reported here, so that the table script fails on it too.
    for job in jobs.values():
        if "command" in job.entry and not (job.out / "spec" / "values.csv").is_file():
            failed.append(job.name)
    if failed:
        print(f"crossings: no figures from {', '.join(failed)}", flush=True)
    print(f"crossings: record in {RECORD}", flush=True)


if __name__ == "__main__":
    main()
