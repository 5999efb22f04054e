#!/usr/bin/env python3
# Numerical error of the whole-macro testbenches

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

CONFIG = "signoff/capmon.toml"
OUT = Path("build/numerical_error")
TARGET = Path("doc/numerical_error.csv")
TABLE = OUT / "table.rst"
# Runs at reltol 1e-5 take two to three times the CPU of the testbench setting, and the
# linearity testbench would pass its time-out, so the runs go through a configuration that
# includes the project's own and triples every time-out.
PATIENCE = 3
# paths whose changes can move a figure, for the stamp of a finished run
SOURCES = ["benches", "capmon", "netlist", "layout", "signoff"]

# longest first, so that the last runs to start are the short ones
BENCHES = ["linearity", "function", "alpha"]
# case name: corner, temperature in place of the corner's own, and the name in the table
CASES = {
    "tt": ("tt", None, "tt"),
    "ss_cold": ("ss_cold", None, "ss_cold"),
    "ff_hot": ("ff_hot", None, "ff_hot"),
    "ff_hot_temp_-40": ("ff_hot", -40, "ff, 1.98 V, -40 C"),
}
SETTING_NAMES = ["testbench", "reference_0.2ns", "reference_0.5ns"]

# figures of each testbench, with a label for each value it prints under that name
FIGURES = {
    "linearity": {"alpha_spread_pct": [""], "subharmonic_spread_pct": [""]},
    "function": {"alpha_select": [""], "settle_ppm": [""], "overshoot_pct": [""],
                 "sel_phase_ppm": [""], "f1_mhz": [""]},
    "alpha": {"alpha": ["dC/C +1%", "dC/C -1%"], "f_mhz": ["dC/C 0", "dC/C +1%", "dC/C -1%"]},
}
# At a corner moved to another temperature the function testbench runs PH1 alone.
MOVED_ONLY_PH1 = {"function": ["sel_phase_ppm"]}
# absolute frequencies, whose error also goes into the datasheet in ppm
FREQUENCIES = {"function.f1_mhz", "alpha.f_mhz"}

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
ROW_LINE = re.compile(r"^row (\w+), (.*)$", re.MULTILINE)
SIM_END = "Not a sign-off."
UNIT_CHECK = "seems not to be printed in"
CPU_LINE = re.compile(r"^(\S+): ngspice took ([0-9.]+) s CPU", re.MULTILINE)

COLUMNS = ["bench", "figure", "value", "case", "corner", "temp", "row", "stretch", "limit", "unit",
           "testbench", "reference_0.2ns", "reference_0.5ns", "reference_disagreement",
           "reference_disagreement_ppm", "numerical_error", "numerical_error_ppm", "margin",
           "third_of_margin", "error_within_third", "references_agree", "verdict"]


class RecordError(RuntimeError):
    pass


def settings():
    """CAPMON_SETTING of each setting, None for the testbenches' own."""
    from harness import REFERENCE_OPTIONS
    return {"testbench": None,
            "reference_0.2ns": f"{REFERENCE_OPTIONS}@0.2n",
            "reference_0.5ns": f"{REFERENCE_OPTIONS}@0.5n"}


# Parsing

def parse_figures(text):
    """Every "name = value" line of a testbench's output, as lists of values by name."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line.rstrip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise RecordError(f"line {number} names figure {name} but its value {word!r} is no number") from None
        if not math.isfinite(value):
            raise RecordError(f"line {number}: figure {name} is {word}")
        figures.setdefault(name, []).append(value)
    return figures


def parse_cpu(text):
    """ngspice CPU seconds of each transient the testbench reported."""
    return {name: float(seconds) for name, seconds in CPU_LINE.findall(text)}


def wanted(bench, case=None):
    """Figures of a testbench in a case, by name, with a label for each value."""
    moved = case is not None and CASES[case][1] is not None
    left_out = MOVED_ONLY_PH1.get(bench, []) if moved else []
    return {name: labels for name, labels in FIGURES[bench].items() if name not in left_out}


def check_figures(bench, figures, case=None):
    """Fail unless the testbench printed each wanted figure as often as it has values."""
    for name, labels in wanted(bench, case).items():
        values = figures.get(name, [])
        if len(values) != len(labels):
            raise RecordError(f"{bench}.{name}: {len(values)} values printed, {len(labels)} expected")


# Rows and margins

def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    if "limits" in data:
        raise RecordError(f"{config} has a [limits] table, which this record does not read")
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for path in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(path)
    return rows


def rows_for(rows, figure, corner, temp=None):
    """Rows that judge figure at corner, at its own temperature or at temp, which a row's at key names."""
    return [row for row in rows if row["figure"] == figure and corner in row.get("corners", [corner])
            and row.get("at", {}).get("temp") == temp]


def unexplained_exit(text, bench, case, rows):
    """Problems in a signoff sim log that a failed exit does not owe to rows of other points.

    With --at, signoff sim judges every row of the testbench at the named point, so a row
    bound to another corner (timestep at tt) reads "not measured" there and the exit is 1.
    A copy at another setting prints no timestep figure either. Only a row that the sign-off
    judges at this case, on a figure that this record reads, must have been measured.
    """
    if SIM_END not in text:
        return [f"signoff sim did not finish (no '{SIM_END}' line)"]
    corner, temp, _ = CASES[case]
    names = {row["name"] for name in wanted(bench, case) for row in rows_for(rows, f"{bench}.{name}", corner, temp)}
    # signoff also refuses a printed figure far under its limit as a likely unit slip, and
    # quotes it, so the record can still read it
    problems = [f"row {name} {status.split(':')[0]}" for name, status in ROW_LINE.findall(text)
                if name in names and status.startswith("not measured") and UNIT_CHECK not in status]
    if not ROW_LINE.search(text):
        problems.append("no row was judged")
    return problems


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"


def margin(row, value):
    """Distance of value inside the row's bounds, negative outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise RecordError(f"row {row['name']} has no bound")
    return min(distances)


def judge(row, testbench, fine, coarse):
    """Margin of the testbench value, and whether the error and the references' disagreement hold to a third of it.

    fine and coarse are the references at 0.2 ns and 0.5 ns; the error is taken against coarse.
    """
    error = testbench - coarse
    disagreement = fine - coarse
    result = {"numerical_error": error, "reference_disagreement": disagreement, "margin": None,
              "third_of_margin": None, "error_within_third": None, "references_agree": None}
    if row is None:
        result["verdict"] = "no row"
        return result
    room = margin(row, testbench)
    third = room / 3
    result |= {"margin": room, "third_of_margin": third, "error_within_third": abs(error) <= third,
               "references_agree": abs(disagreement) <= third}
    if room <= 0:
        result["verdict"] = "row not met"
    elif not result["references_agree"]:
        result["verdict"] = "reference not converged"
    elif not result["error_within_third"]:
        result["verdict"] = "error over a third of the margin"
    else:
        result["verdict"] = "holds"
    return result


def ppm(value, reference):
    return 1e6 * (value / reference - 1)


# Runs

def source_stamp():
    """HEAD, with a digest of local changes to the sources where there are any."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changes = git("diff", "HEAD", "--", *SOURCES) + git("ls-files", "--others", "--exclude-standard", "--", *SOURCES)
    if not changes:
        return commit
    return f"{commit}+{hashlib.sha1(changes.encode()).hexdigest()[:10]}"


class Run:
    def __init__(self, bench, case, setting, value, rows=()):
        self.bench = bench
        self.rows = list(rows)
        self.case = case
        self.setting = setting
        self.value = value
        self.folder = OUT / bench / case / setting
        self.log = OUT / bench / case / f"{setting}.log"
        self.stamp_file = self.folder / "numerical_error.json"
        self.process = None
        self.started = None

    @property
    def name(self):
        return f"{self.bench}/{self.case}/{self.setting}"

    def command(self, signoff, config):
        # Name the temperature even at the corner's own, because signoff otherwise runs the
        # at points of other rows beside it (function at -40 C for function_fast_cold).
        from harness import CORNER_POINTS
        corner, temp, _ = CASES[self.case]
        own = CORNER_POINTS[corner][1]
        words = [signoff, "sim", str(config), self.bench, "--corner", corner,
                 "--at", f"temp={own if temp is None else temp}"]
        return words + ["--out", str(self.folder)]

    def results(self):
        """Figures and ngspice CPU seconds from the testbench's own log under the run folder."""
        logs = sorted((ROOT / self.folder / "spec" / self.bench).glob("*/command.log"))
        if len(logs) != 1:
            raise RecordError(f"{self.name}: {len(logs)} testbench logs under {self.folder}, one expected")
        text = logs[0].read_text(errors="replace")
        try:
            figures = parse_figures(text)
            check_figures(self.bench, figures, self.case)
        except RecordError as error:
            raise RecordError(f"{self.name}: {error} ({logs[0]})") from None
        return figures, parse_cpu(text)

    def complete(self, stamp):
        """Whether the folder holds a finished run of the same sources with every figure."""
        path = ROOT / self.stamp_file
        if not path.is_file():
            return False
        record = json.loads(path.read_text())
        if record.get("stamp") != stamp or self.exit_problems(record.get("exit")):
            return False
        try:
            self.results()
        except RecordError:
            return False
        return True

    def exit_problems(self, code):
        """Why signoff's exit code fails this run, or nothing."""
        if code == 0:
            return []
        if code != 1:
            return [f"exit {code}"]
        log = ROOT / self.log
        if not log.is_file():
            return [f"{self.log} is missing"]
        return unexplained_exit(log.read_text(errors="replace"), self.bench, self.case, self.rows)

    def start(self, signoff, config):
        environment = dict(os.environ)
        if self.value:
            environment["CAPMON_SETTING"] = self.value
        (ROOT / self.log).parent.mkdir(parents=True, exist_ok=True)
        self.words = self.command(signoff, config)
        with open(ROOT / self.log, "w") as handle:
            handle.write(f"$ {'CAPMON_SETTING=' + repr(self.value) + ' ' if self.value else ''}{' '.join(self.words)}\n")
            handle.flush()
            self.process = subprocess.Popen(self.words, cwd=ROOT, env=environment, stdout=handle,
                                            stderr=subprocess.STDOUT, start_new_session=True)
        self.started = time.time()

    def finish(self, stamp):
        """Stamp the folder once signoff has ended; return an error message or None."""
        code = self.process.returncode
        wall = time.time() - self.started
        record = {"stamp": stamp, "setting": self.value or "testbench", "command": " ".join(self.words),
                  "exit": code, "wall_seconds": round(wall)}
        if (ROOT / self.folder).is_dir():
            (ROOT / self.stamp_file).write_text(json.dumps(record, indent=1) + "\n")
        problems = self.exit_problems(code)
        if problems:
            return f"signoff exit {code} ({'; '.join(problems)}), see {self.log}"
        try:
            self.results()
        except RecordError as error:
            return str(error)
        return None


def run_side_by_side(items, jobs, label, start, finish):
    """Run items on jobs slots and return the failed items' names with their problems.

    start(item) launches an item's process and returns how to show it; finish(item) returns
    a problem or None, and a summary of the finished run.
    """
    waiting = list(items)
    running, failed = [], {}

    # stop the started runs on an interrupt
    def stop(number, frame):
        for item in running:
            os.killpg(item.process.pid, signal.SIGTERM)
        sys.exit(f"{label}: stopped, {len(running)} runs ended")
    signal.signal(signal.SIGINT, stop)
    signal.signal(signal.SIGTERM, stop)

    while waiting or running:
        for item in list(running):
            if item.process.poll() is None:
                continue
            running.remove(item)
            minutes = (time.time() - item.started) / 60
            problem, summary = finish(item)
            if problem:
                failed[item.name] = problem
                print(f"{label}: {item.name} FAILED after {minutes:.1f} min: {problem}", flush=True)
            else:
                print(f"{label}: {item.name} finished in {minutes:.1f} min, {summary}", flush=True)

        while waiting and len(running) < jobs:
            item = waiting.pop(0)
            shown = start(item)
            running.append(item)
            print(f"{label}: {item.name} started ({shown}), {len(waiting)} waiting", flush=True)
        time.sleep(5)
    return failed


def run_all(runs, jobs, signoff, config, stamp):
    """Run side by side on jobs slots; return the names of failed runs."""
    def start(run):
        run.start(signoff, config)
        return f"CAPMON_SETTING={run.value!r}" if run.value else "testbench setting"

    def finish(run):
        problem = run.finish(stamp)
        if problem:
            return problem, ""
        return None, f"{sum(run.results()[1].values()):.0f} s ngspice CPU"

    return list(run_side_by_side(runs, jobs, "numerical-error", start, finish))


# Record

def record_lines(benches, cases, results, rows):
    """One line for each figure value, case and row that judges it (or none)."""
    lines = []
    for bench in benches:
        for case in cases:
            corner, temp, _ = CASES[case]
            by_setting = {setting: results[(bench, case, setting)] for setting in SETTING_NAMES}
            for name, labels in wanted(bench, case).items():
                figure = f"{bench}.{name}"
                for index, label in enumerate(labels):
                    testbench, fine, coarse = (by_setting[setting][name][index] for setting in SETTING_NAMES)
                    for row in rows_for(rows, figure, corner, temp) or [None]:
                        line = {"bench": bench, "figure": figure, "value": label, "case": case, "corner": corner,
                                "temp": "" if temp is None else temp, "row": row["name"] if row else "",
                                "stretch": bool(row and row.get("stretch")),
                                "limit": limit_text(row) if row else "", "unit": row.get("unit", "") if row else "",
                                "testbench": testbench, "reference_0.2ns": fine, "reference_0.5ns": coarse,
                                "reference_disagreement_ppm": None, "numerical_error_ppm": None}
                        line |= judge(row, testbench, fine, coarse)
                        if figure in FREQUENCIES:
                            line["numerical_error_ppm"] = ppm(testbench, coarse)
                            line["reference_disagreement_ppm"] = ppm(fine, coarse)
                        lines.append(line)
    return lines


def csv_text(lines, header):
    def cell(value):
        if value is None:
            return ""
        if isinstance(value, bool):
            return "yes" if value else "no"
        if isinstance(value, float):
            return f"{value:.6g}"
        return str(value)
    buffer = io.StringIO()
    buffer.write(f"# {header}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for line in lines:
        writer.writerow([cell(line[column]) for column in COLUMNS])
    return buffer.getvalue()


def rst_table(lines):
    """Simple RST table of the record."""
    def difference(line, key):
        if line[f"{key}_ppm"] is not None:
            return f"{line[f'{key}_ppm']:+.0f} ppm"
        return f"{line[key]:+.2g}"

    header = ["Figure", "Case", "Testbench", "Ref. 0.2 ns", "Ref. 0.5 ns", "Ref. 0.2 - 0.5 ns", "Error",
              "Row", "Margin", "Third", "Verdict"]
    table = [header]
    for line in lines:
        figure = line["figure"] + (f" ({line['value']})" if line["value"] else "")
        row = f"{line['row']} {line['limit']}{' (stretch)' if line['stretch'] else ''}" if line["row"] else "none"
        unit = f" {line['unit']}" if line["unit"] else ""
        table.append([figure, CASES[line["case"]][2], f"{line['testbench']:.6g}",
                      f"{line['reference_0.2ns']:.6g}", f"{line['reference_0.5ns']:.6g}",
                      difference(line, "reference_disagreement"), difference(line, "numerical_error"), row,
                      f"{line['margin']:.3g}{unit}" if line["margin"] is not None else "none",
                      f"{line['third_of_margin']:.2g}" if line["third_of_margin"] is not None else "none",
                      line["verdict"]])
    widths = [max(len(cells[column]) for cells in table) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for cells in table[1:]:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    text.append(rule)
    return "\n".join(text) + "\n"


def choose(text, known, what):
    if text is None:
        return list(known)
    chosen = [word for word in text.split(",") if word]
    unknown = [word for word in chosen if word not in known]
    if unknown:
        raise SystemExit(f"numerical-error: unknown {what} {', '.join(unknown)}; known: {', '.join(known)}")
    return [word for word in known if word in chosen]


def main():
    parser = argparse.ArgumentParser(description="numerical error of the whole-macro testbenches against reltol 1e-5")
    parser.add_argument("--benches", help=f"with commas, from {','.join(BENCHES)}")
    parser.add_argument("--cases", help=f"with commas, from {','.join(CASES)}")
    parser.add_argument("--settings", help=f"with commas, from {','.join(SETTING_NAMES)}")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs side by side")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--csv", default=str(TARGET))
    args = parser.parse_args()
    if args.jobs < 1:
        raise SystemExit("numerical-error: --jobs must be at least 1")
    os.chdir(ROOT)

    # A setting left in the environment would replace the testbenches' own in every run.
    if os.environ.get("CAPMON_SETTING"):
        raise SystemExit("numerical-error: unset CAPMON_SETTING first, since it would apply to every run")
    benches = choose(args.benches, BENCHES, "testbenches")
    cases = choose(args.cases, CASES, "cases")
    chosen_settings = choose(args.settings, SETTING_NAMES, "settings")
    values = settings()
    stamp = source_stamp()
    rows = load_rows(CONFIG)

    # configuration with tripled time-outs
    config = OUT / "capmon.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(f"# written by scripts/numerical_error.py: {CONFIG} with its time-outs tripled\n"
                      f'include = "{CONFIG}"\npatience = {PATIENCE}\n')

    # skip runs already finished on the same sources
    runs = [Run(bench, case, setting, values[setting], rows) for bench in benches for case in cases
            for setting in reversed(chosen_settings)]
    pending = [run for run in runs if not run.complete(stamp)]
    skipped = [run.name for run in runs if run not in pending]
    print(f"numerical-error: sources at {stamp}; {len(pending)} runs to do, {len(skipped)} already done",
          flush=True)
    for name in skipped:
        print(f"numerical-error: skipped {name}, finished earlier on the same sources", flush=True)

    failed = run_all(pending, args.jobs, args.signoff, config, stamp)
    if failed:
        sys.exit(f"numerical-error: no record, {len(failed)} runs failed: {', '.join(failed)}")

    # every setting of each chosen testbench and case must be done, here or earlier
    missing = [f"{bench}/{case}/{setting}" for bench in benches for case in cases for setting in SETTING_NAMES
               if not Run(bench, case, setting, values[setting], rows).complete(stamp)]
    if missing:
        print(f"numerical-error: record not written, {len(missing)} runs not done on these sources: "
              f"{', '.join(missing)}", flush=True)
        return

    results, cpu = {}, {}
    for bench in benches:
        for case in cases:
            for setting in SETTING_NAMES:
                run = Run(bench, case, setting, values[setting], rows)
                results[(bench, case, setting)], seconds = run.results()
                cpu[run.folder] = seconds
    lines = record_lines(benches, cases, results, rows)

    # record and table
    command = " ".join(["scripts/numerical_error.py", *sys.argv[1:]])
    commit = stamp.replace("+", " with local changes ")
    header = (f"written by scripts/numerical_error.py (make numerical-error) as `{command}` at commit {commit}; "
              f"testbench setting against reltol 1e-5 at 0.2 ns and 0.5 ns, error against 0.5 ns")
    Path(args.csv).write_text(csv_text(lines, header))
    table = rst_table(lines)
    TABLE.write_text(table)
    print(f"numerical-error: wrote {args.csv} ({len(lines)} lines) and {TABLE}", flush=True)
    print()
    print(table)
    for folder, seconds in cpu.items():
        print(f"{folder}: {sum(seconds.values()):.0f} s ngspice CPU "
              f"({', '.join(f'{name} {value:.0f}' for name, value in seconds.items())})")

    # stretch rows gate nothing
    misses = [line for line in lines if line["row"] and not line["stretch"] and line["verdict"] != "holds"]
    for line in misses:
        print(f"numerical-error: {line['figure']} {line['value']} at {line['case']}, row {line['row']}: "
              f"{line['verdict']}", flush=True)
    if misses:
        sys.exit(f"numerical-error: {len(misses)} figures do not hold their error to a third of the margin")
    print("numerical-error: every judged figure holds its error to a third of its row's margin", flush=True)


if __name__ == "__main__":
    main()
