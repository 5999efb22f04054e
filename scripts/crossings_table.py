#!/usr/bin/env python3
# Crossings tables from the runs' figures

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

RECORD = Path("build/crossings/runs.json")
OUTPUT = Path("build/crossings/tables.rst")
CONFIGS = ["signoff/capmon.limits.toml", "signoff/capmon.toml", "crossings/capmon_crossings.toml"]
BLOCKS = [("Clock generator", "clkgen", []), ("Ring", "ring", ["ring_f_mhz"]), ("Core", "core", ["bias_ua"])]
MACRO = ("Whole macro", "function", ["f1_mhz", "f2_mhz"])
STARTUP_CORNERS = ["tt", "ss_cold"]
GAIN_CROSSING = "ff_cold_high_vdd"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def configuration():
    rows, corners = {}, {}
    for path in CONFIGS:
        text = tomllib.loads(Path(path).read_text())
        rows |= {row["name"]: row for row in text.get("spec", [])}
        corners |= {corner["name"]: corner for corner in text.get("corner", [])}
    return rows, corners


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"


def judged(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def simple_table(header, lines):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(f"{str(cell):<{width}}" for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule, ""])


class Run:
    def __init__(self, entry):
        self.entry = entry
        self.out = Path(entry["out"])
        self.log = Path(entry["log"]).read_text(errors="replace") if Path(entry["log"]).is_file() else ""
        self.values = []
        path = self.out / "spec" / "values.csv"
        if path.is_file() and "command" in entry:
            with open(path, newline="") as handle:
                self.values = [(record["row"], record["where"], float(record["value"])) for record in csv.DictReader(handle)]

    def value(self, row):
        found = [value for name, _, value in self.values if name == row]
        return found[0] if len(found) == 1 else None

    def printed(self, bench, name):
        for line in self.log.splitlines():
            if line.startswith(f"{bench} ") and (found := re.search(rf"\b{name}=({NUMBER})", line)):
                return float(found[1])
        return None

    def fault(self, row):
        """signoff's reason for a row without a figure, or the run's own state."""
        if "skipped" in self.entry:
            return self.entry["skipped"]
        if "exit" not in self.entry:
            return "the run did not finish"
        found = re.search(rf"^row {row}, not measured: (.*)$", self.log, re.M)
        return found[1] if found else "no figure in the run's values"


class Tables:
    def __init__(self):
        self.rows, self.corners = configuration()
        self.runs = {entry["name"]: Run(entry) for entry in json.loads(RECORD.read_text())} if RECORD.is_file() else {}
        self.missing = []
        self.missed = []
        self.notes = {}

    def crossings(self):
        return [name for name in self.corners if name not in ("tt", "ss_cold", "ff_hot")]

    def cell(self, run, row_name, where):
        value = run.value(row_name) if run else None
        if value is None:
            reason = run.fault(row_name) if run else "not run"
            self.missing.append(f"{row_name} at {where}")
            self.notes.setdefault(reason, []).append(f"{row_name} at {where}")
            return "no figure"
        if not judged(self.rows[row_name], value):
            self.missed.append(f"{row_name} at {where}")
            return f"{value:.4g} missed"
        return f"{value:.4g}"

    def bench_rows(self, bench):
        return [name for name, row in self.rows.items()
                if row.get("figure", "").partition(".")[0] == bench and not row.get("corners") and not row.get("samples")]

    def definitions(self):
        lines = []
        for name in self.crossings():
            corner = self.corners[name]
            passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else "mixed"
            lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
        return simple_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"], lines)

    def bench_table(self, bench, extras, prefix):
        names = self.bench_rows(bench)
        header = ["Crossing", *names, *extras]
        lines = [["limit", *(limit(self.rows[name]) + (f" {self.rows[name]['unit']}" if self.rows[name].get("unit") else "")
                             for name in names), *([""] * len(extras))]]
        for corner in self.crossings():
            run = self.runs.get(f"{prefix}_{corner}")
            values = [self.cell(run, name, corner) for name in names]
            for extra in extras:
                number = run.printed(bench, extra) if run else None
                values.append("no figure" if number is None else f"{number:.4g}")
            lines.append([corner, *values])
        return simple_table(header, lines)

    def startup_nominal(self):
        lines = []
        for name, run in self.runs.items():
            if not name.startswith("startup_") or "mismatch" in name:
                continue
            corner = run.entry["corner"]
            ramp, clock = re.search(r"ramp_(\d+)_clk_(\d+)", name).groups()
            final = run.printed("startup", "f_final_mhz")
            lines.append([corner, ramp, clock, self.cell(run, "startup", f"{corner}, ramp {ramp} us, clock {clock} us"),
                          "no figure" if final is None else f"{final:.4g}"])
        return simple_table(["Corner", "ramp_us", "clk_start_us", "t90_us", "f_final_mhz"], lines)

    def startup_mismatch(self):
        row = self.rows["startup_mismatch"]
        samples, cases = {}, []
        for corner in STARTUP_CORNERS:
            run = self.runs.get(f"startup_mismatch_{corner}")
            if run is None or not run.values:
                reason = run.fault("startup_mismatch") if run else "not run"
                self.missing.append(f"startup_mismatch at {corner}")
                self.notes.setdefault(reason, []).append(f"startup_mismatch at {corner}")
                continue
            case = ", ".join(f"{key} = {value}" for key, value in re.findall(r"(ramp_us|clk_start_us)=(\S+)", run.entry["command"]))
            nominal = run.entry.get("slowest_nominal_t90_us")
            cases.append(f"{corner} at {case} (nominal t90_us {nominal:.4g})" if nominal is not None else f"{corner} at {case}")
            for _, where, value in run.values:
                number = int(re.search(r"sample (\d+)", where)[1])
                samples.setdefault(number, {})[corner] = value
            if len(run.values) < row["samples"]:
                self.missing.append(f"startup_mismatch at {corner}: {len(run.values)} of {row['samples']} samples")
        lines = []
        for number in sorted(samples):
            cells = []
            for corner in STARTUP_CORNERS:
                value = samples[number].get(corner)
                if value is None:
                    cells.append("no figure")
                elif judged(row, value):
                    cells.append(f"{value:.4g}")
                else:
                    self.missed.append(f"startup_mismatch at {corner} sample {number}")
                    cells.append(f"{value:.4g} missed")
            lines.append([str(number), *cells])
        return "Cases: " + "; ".join(cases) + ".\n\n" + simple_table(["Sample", *STARTUP_CORNERS], lines)

    def offset_gain(self):
        """dlnI/dlnC of the core over the offset testbench's mismatch samples at the gain crossing."""
        name = f"offset_mismatch_{GAIN_CROSSING}"
        run = self.runs.get(name)
        gains, offsets = [], []
        if run is not None:
            for log in sorted((run.out / "spec" / "offset").glob(f"{GAIN_CROSSING}_sample_*/command.log")):
                text = log.read_text(errors="replace")
                gain = re.search(rf"^offset_gain = ({NUMBER})$", text, re.M)
                offset = re.search(rf"^offset_signed_pct = ({NUMBER})$", text, re.M)
                if gain and offset:
                    gains.append(float(gain[1]))
                    offsets.append(float(offset[1]))
        samples = self.rows["offset_mismatch"]["samples"]
        if len(gains) < samples:
            reason = run.fault("offset_mismatch") if run else "not run"
            self.missing.append(f"offset gain at {GAIN_CROSSING}: {len(gains)} of {samples} samples")
            self.notes.setdefault(reason, []).append(f"offset gain at {GAIN_CROSSING}")
        if not gains:
            return "No sample gave a figure.\n"
        mean = sum(gains) / len(gains)
        sigma = (sum((gain - mean) ** 2 for gain in gains) / (len(gains) - 1)) ** 0.5 if len(gains) > 1 else 0.0
        lines = [["dlnI/dlnC (offset_gain)", len(gains), f"{min(gains):.4g}", f"{mean:.4g}", f"{max(gains):.4g}",
                  f"{sigma:.3g}"],
                 ["offset_signed_pct", len(offsets), f"{min(offsets):.3g}", f"{sum(offsets) / len(offsets):.3g}",
                  f"{max(offsets):.3g}", ""]]
        return simple_table(["Figure", "Samples", "Lowest", "Mean", "Highest", "Sigma"], lines)

    def commands(self):
        lines = [[name, run.entry.get("command", "not run"), run.entry.get("started", ""),
                  str(run.entry.get("exit", "none"))] for name, run in self.runs.items()]
        return simple_table(["Run", "Command", "Started", "Exit"], lines)


def main():
    if not RECORD.is_file():
        sys.exit(f"crossings_table: {RECORD} is missing, so make crossings has not run")
    tables = Tables()
    print(f"crossings_table: {len(tables.runs)} runs in {RECORD}", flush=True)

    # type out every table
    parts = [("Crossings", tables.definitions())]
    parts += [(title, tables.bench_table(bench, extras, "blocks")) for title, bench, extras in BLOCKS]
    parts.append((MACRO[0], tables.bench_table(*MACRO[1:], "function")))
    parts.append(("Start-up, nominal", tables.startup_nominal()))
    parts.append(("Start-up under mismatch", tables.startup_mismatch()))
    parts.append((f"Core gain under mismatch at {GAIN_CROSSING}", tables.offset_gain()))
    parts.append(("Runs", tables.commands()))
    text = "\n".join(f"{title}\n{'-' * len(title)}\n\n{body}" for title, body in parts)
    OUTPUT.write_text(text)
    print(text)

    # A missing figure fails the record, as a miss does.
    for reason, where in tables.notes.items():
        print(f"crossings_table: {len(where)} figures missing ({reason}), first {where[0]}")
    print(f"crossings_table: {len(tables.missed)} missed, {len(tables.missing)} without a figure; tables in {OUTPUT}")
    sys.exit(1 if tables.missed or tables.missing else 0)


if __name__ == "__main__":
    main()
