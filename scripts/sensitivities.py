#!/usr/bin/env python3
# Sensitivities of the reading

import argparse
import csv
import datetime
import io
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import numerical_error as record  # noqa: E402

BENCH = "alpha"
CORNER = "tt"
OUT = Path("build/sensitivities")
TARGET = Path("doc/sensitivities.csv")
# The alpha testbench runs at reltol 1e-3, whose 20-period windows stray from the converged
# frequency by 40 to 130 ppm. A df/f within a few times this is not a reading of the circuit.
FLOOR_PPM = 130
CLEAR_OF_FLOOR = 10

# unit of each quantity's offsets
QUANTITIES = {"vdd": "mV", "temp": "C", "clock": "%"}


class Point:
    def __init__(self, name, quantity=None, offset=0.0, words=(), environment=None):
        self.name = name
        self.quantity = quantity
        self.offset = offset
        self.words = list(words)
        self.environment = dict(environment or {})
        self.folder = OUT / name
        self.log = OUT / f"{name}.log"
        self.process = None
        self.started = None

    def command(self, signoff):
        return [signoff, "sim", record.CONFIG, BENCH, "--corner", CORNER, *self.words, "-j", "1",
                "--out", str(self.folder)]

    def shown(self, signoff):
        prefix = "".join(f"{name}={value} " for name, value in self.environment.items())
        return prefix + " ".join(self.command(signoff))


# nominal point first, then each quantity's two sides, in units of QUANTITIES
POINTS = [
    Point("nominal"),
    Point("vdd_1.78", "vdd", -20, ["--at", "vdd=1.78"]),
    Point("vdd_1.82", "vdd", 20, ["--at", "vdd=1.82"]),
    Point("temp_17", "temp", -10, ["--at", "temp=17"]),
    Point("temp_37", "temp", 10, ["--at", "temp=37"]),
    Point("clock_49.5MHz", "clock", -1, environment={"CAPMON_CLOCK_HZ": "49.5e6"}),
    Point("clock_50.5MHz", "clock", 1, environment={"CAPMON_CLOCK_HZ": "50.5e6"}),
]

COLUMNS = ["quantity", "unit", "low", "high", "nominal_f_mhz", "nominal_alpha", "f_low_mhz", "f_high_mhz",
           "df_low_ppm", "df_high_ppm", "floor_ppm", "ppm_per_unit", "reading_pct_per_unit"]


# Arithmetic

def nominal_alpha(figures):
    """Mean of the two alphas of a run, C2 at +1% and -1%."""
    values = figures["alpha"]
    return sum(values) / len(values)


def sensitivity(df_low_ppm, df_high_ppm, low, high):
    """ppm of f per unit, from the two sides of the nominal point."""
    return (df_high_ppm - df_low_ppm) / (high - low)


def reading_error(ppm_per_unit, alpha):
    """Change of a reading in % of C when the quantity moves one unit between its two gates."""
    return 100 * ppm_per_unit * 1e-6 / alpha


def lines(figures):
    """One line per quantity from the f_mhz and alpha figures of each point's run, by point name.

    Every df/f is taken from the first f_mhz, C2 at nominal, against the nominal run.
    """
    nominal = figures["nominal"]
    f_nominal = nominal["f_mhz"][0]
    alpha = nominal_alpha(nominal)
    result = []
    for quantity, unit in QUANTITIES.items():
        low, high = sorted((point for point in POINTS if point.quantity == quantity), key=lambda point: point.offset)
        f_low, f_high = figures[low.name]["f_mhz"][0], figures[high.name]["f_mhz"][0]
        df_low, df_high = record.ppm(f_low, f_nominal), record.ppm(f_high, f_nominal)
        per_unit = sensitivity(df_low, df_high, low.offset, high.offset)
        result.append({"quantity": quantity, "unit": unit, "low": low.offset, "high": high.offset,
                       "nominal_f_mhz": f_nominal, "nominal_alpha": alpha, "f_low_mhz": f_low,
                       "f_high_mhz": f_high, "df_low_ppm": df_low, "df_high_ppm": df_high,
                       "floor_ppm": FLOOR_PPM, "ppm_per_unit": per_unit,
                       "reading_pct_per_unit": reading_error(per_unit, alpha)})
    return result


def near_floor(line):
    """True where either side's df/f is not well clear of the window noise."""
    return min(abs(line["df_low_ppm"]), abs(line["df_high_ppm"])) < CLEAR_OF_FLOOR * line["floor_ppm"]


def csv_text(result, header):
    buffer = io.StringIO()
    buffer.write(f"# {header}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for line in result:
        writer.writerow([f"{line[column]:.6g}" if isinstance(line[column], float) else line[column]
                         for column in COLUMNS])
    return buffer.getvalue()


def table_text(result):
    header = ["Quantity", "Low", "High", "df/f low", "df/f high", "Per unit", "Reading per unit"]
    rows = [header]
    for line in result:
        unit = line["unit"]
        rows.append([line["quantity"], f"{line['low']:+g} {unit}", f"{line['high']:+g} {unit}",
                     f"{line['df_low_ppm']:+.0f} ppm", f"{line['df_high_ppm']:+.0f} ppm",
                     f"{line['ppm_per_unit']:+.4g} ppm/{unit}", f"{line['reading_pct_per_unit']:+.4g} %/{unit}"])
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


# Runs

def results(point):
    """Figures and ngspice CPU seconds from the testbench's own log under the point's run folder."""
    logs = sorted((ROOT / point.folder / "spec" / BENCH).glob("*/command.log"))
    if len(logs) != 1:
        raise record.RecordError(f"{len(logs)} testbench logs under {point.folder}, one expected")
    text = logs[0].read_text(errors="replace")
    try:
        figures = record.parse_figures(text)
        record.check_figures(BENCH, figures)
    except record.RecordError as error:
        raise record.RecordError(f"{error} ({logs[0]})") from None
    return figures, record.parse_cpu(text)


def problem(point, rows):
    """Why a finished run gives no figures, or None."""
    code = point.process.returncode
    if code != 0:
        # With --at, signoff also judges rows that belong to other points and exits 1 for
        # them, so only an unmeasured row of this testbench at tt fails the run.
        reasons = [f"exit {code}"] if code != 1 else record.unexplained_exit(
            (ROOT / point.log).read_text(errors="replace"), BENCH, CORNER, rows)
        if reasons:
            return f"signoff exit {code} ({'; '.join(reasons)}), see {point.log}"
    try:
        results(point)
    except record.RecordError as error:
        return str(error)
    return None


def run_all(points, jobs, signoff, rows):
    """Run the points side by side on jobs slots; return the failed points' names with their reasons."""
    def start(point):
        environment = dict(os.environ) | point.environment
        (ROOT / point.log).parent.mkdir(parents=True, exist_ok=True)
        with open(ROOT / point.log, "w") as handle:
            handle.write(f"$ {point.shown(signoff)}\n")
            handle.flush()
            point.process = subprocess.Popen(point.command(signoff), cwd=ROOT, env=environment, stdout=handle,
                                             stderr=subprocess.STDOUT, start_new_session=True)
        point.started = time.time()
        return point.shown(signoff)

    def finish(point):
        reason = problem(point, rows)
        if reason:
            return reason, ""
        figures, cpu = results(point)
        return None, f"{sum(cpu.values()):.0f} s ngspice CPU, f_mhz {figures['f_mhz'][0]:.6g}"

    return record.run_side_by_side(points, jobs, "sensitivities", start, finish)


def main():
    parser = argparse.ArgumentParser(description="sensitivity of f and of the reading to supply, temperature and clock")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs side by side")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--csv", default=str(TARGET))
    args = parser.parse_args()
    if args.jobs < 1:
        raise SystemExit("sensitivities: --jobs must be at least 1")
    os.chdir(ROOT)

    # Refuse overrides left in the environment, since they would apply to every run.
    for name in ("CAPMON_SETTING", "CAPMON_CLOCK_HZ"):
        if os.environ.get(name):
            raise SystemExit(f"sensitivities: unset {name} first, since it would apply to every run")
    stamp = record.source_stamp()
    rows = record.load_rows(record.CONFIG)
    started = time.time()
    print(f"sensitivities: sources at {stamp}; {len(POINTS)} runs of the {BENCH} testbench at {CORNER}, "
          f"{args.jobs} at a time, in {OUT}", flush=True)

    # run every point
    failed = run_all(POINTS, args.jobs, args.signoff, rows)
    wall = time.time() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = {point.name: sum(results(point)[1].values()) for point in POINTS if point.name not in failed}
    print(f"sensitivities: {len(POINTS) - len(failed)} of {len(POINTS)} runs gave figures in {wall / 60:.1f} min wall, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} min CPU of every child process, of which "
          f"{sum(cpu.values()) / 60:.1f} min ngspice", flush=True)
    if failed:
        for name, reason in failed.items():
            print(f"sensitivities: no figures from {name}: {reason}", flush=True)
        sys.exit(f"sensitivities: no record, {len(failed)} runs failed: {', '.join(failed)}")

    # record and table
    figures = {point.name: results(point)[0] for point in POINTS}
    result = lines(figures)
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = stamp.replace("+", " with local changes ")
    header = (f"written by scripts/sensitivities.py (make sensitivities) at commit {commit} on {now}; "
              f"{BENCH} testbench at {CORNER}, its own setting, window noise up to {FLOOR_PPM} ppm of f")
    Path(args.csv).write_text(csv_text(result, header))
    print(f"sensitivities: wrote {args.csv}", flush=True)
    nominal = figures["nominal"]
    print(f"\nnominal run: f {nominal['f_mhz'][0]:.6g} MHz, alpha {nominal_alpha(nominal):.5g} "
          f"(mean of {', '.join(f'{value:.6g}' for value in nominal['alpha'])})")
    print(table_text(result))
    print(f"\ndf/f against a window noise of up to {FLOOR_PPM} ppm at reltol 1e-3:")
    for line in result:
        ratio = min(abs(line["df_low_ppm"]), abs(line["df_high_ppm"])) / line["floor_ppm"]
        verdict = "near the noise, so not a reading" if near_floor(line) else "well clear of it"
        print(f"  {line['quantity']}: the smaller side is {ratio:.0f} times the noise, {verdict}")


if __name__ == "__main__":
    main()
