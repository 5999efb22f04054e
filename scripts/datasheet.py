#!/usr/bin/env python3
# capmon datasheet plots and tables

import argparse
import csv
import io
import math
import re
import struct
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from capmon import measure  # noqa: E402
from capmon.wave import WaveformError, read_wrdata  # noqa: E402

DOC = ROOT / "doc"
TABLES = DOC / "datasheet_tables.rst"
REPEATABILITY = DOC / "datasheet_repeatability.rst"
SENSITIVITIES = DOC / "sensitivities.csv"
MODEL_SWEEP = DOC / "model_sweep.csv"
PENDING = ROOT / "signoff" / "pending"
CONFIGS = {"capmon": ROOT / "signoff" / "capmon.toml", "capmon_core": ROOT / "signoff" / "capmon_core.toml"}

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
MACRO_CELLS = {"capmon_core": "core", "capmon_clkgen": "clock generator", "capmon_ring": "ring"}
LARGEST_PNG = 60_000
SPEC_ALPHA = 0.9
STRETCH_ALPHA = 1.2
MODEL_AGREEMENT = 0.10
STARTUP_LIMIT_US = 4.0

# the sequencer gate that the datasheet works through, in 50 MHz cycles
EXAMPLE_GATE = 15_000
CLOCK_HZ = 50e6
# rms of the difference of two counts, each cut at a random phase of the ring, 1/sqrt(6)
QUANTIZATION_COUNTS = 1 / math.sqrt(6)

# (configuration, row or "figure:bench.name", parameter)
ELECTRICAL = [
    ("capmon", "function", "Sensitivity through SEL, C2 = C1 + 2%"),
    ("capmon", "function_fast_cold", "Sensitivity through SEL at ff, 1.98 V and -40 C"),
    ("capmon", "alpha", "Sensitivity at dC/C of +1% and -1%"),
    ("capmon", "linearity", "Spread of the step sensitivity, dC/C from -2% to +2%"),
    ("capmon", "subharmonic", "Spread of the step sensitivity on 50/N MHz, dC/C from -1% to +1%"),
    ("capmon", "offset", "Equal-pair offset referred to C, no mismatch"),
    ("capmon", "offset_mismatch", "Offset from transistor mismatch, mean - 3 sigma to mean + 3 sigma"),
    ("capmon", "reading_noise", "One reading's noise, two gates of 300 us, estimate from .noise"),
    ("capmon", "frequency", "Ring frequency, dC/C from -1% to +1%"),
    ("capmon", "startup", "Start-up to within 10% of the final frequency"),
    ("capmon", "stability", "Overshoot after a SEL step"),
    ("capmon", "figure:function.loop_tau_us", "Time to 63% of the step after SEL"),
    ("capmon", "sel_phase", "Change of f2 with the SEL edge in PH2 instead of PH1"),
    ("capmon", "settle_function", "Change between the last two 20-period windows"),
    ("capmon", "power", "Supply power at 1.8 V and 27 C"),
    ("capmon", "figure:core.bias_ua", "Bias current with C1 selected"),
    ("capmon", "model_agreement", "Model alpha against the transistors"),
]
BLOCKS = [
    ("capmon", "nonoverlap_min", "Smallest non-overlap of PH1 and PH2"),
    ("capmon", "nonoverlap_max", "Largest non-overlap of PH1 and PH2"),
    ("capmon", "ring_gain", "Ring transfer dln f/dln I"),
    ("capmon", "ring_ripple", "50 MHz ripple on the starve current"),
    ("capmon", "startup_leg", "Start-up leg current left over, share of the bias"),
    ("capmon", "timestep", "Change of f from reltol 1e-5 at the same maximum step"),
    ("capmon_core", "offset", "Equal-pair offset, drawn core configuration"),
    ("capmon_core", "coupling", "Coupling of phase and select lines to the top plates, referred to C"),
    ("capmon", "model_fit_alpha", "Model alpha from the block fits"),
]
LOGIC = [
    ("capmon", "sequencer_bench", "Failed checks of the self-checking testbench"),
    ("capmon", "sequencer_reset", "Unknown output bits after reset"),
    ("capmon", "whole_counts", "N1 and N2 against the OUT edges, whole circuit"),
    ("capmon", "flow_routed", "Violations after routing"),
    ("capmon", "flow_setup_slow", "Setup slack, slow corner, 5% derate"),
    ("capmon", "flow_hold_slow", "Hold slack, slow corner, 5% derate"),
    ("capmon", "flow_setup_fast", "Setup slack, fast corner, 5% derate"),
    ("capmon", "flow_hold_fast", "Hold slack, fast corner, 5% derate"),
]
# testbenches that run once, whatever the corner
SINGLE_RUN = ("sequencer", "flow")
PRINTED_UNITS = {"loop_tau_us": "us", "bias_ua": "uA"}
HEADER = ["Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status", "Source", "Testbench"]
WIDTHS = "22 8 10 8 5 10 11 17 9"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
SWEEP_LINE = re.compile(r"^dC/C = ([+-]\d+\.\d+)%: f = (\d+\.\d+) MHz, (windows agree to \S+ ppm|one window)$")


class DatasheetError(RuntimeError):
    pass


def progress(text):
    print(f"datasheet: {text}", flush=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def printed_figures(path):
    """Every `name = value` line of a testbench log, by name, in printed order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(number(match.group(2), path))
    return found


def formatted(value):
    if value == 0:
        return "0"
    return f"{value:.4g}".replace("e-0", "e-").replace("e+0", "e")


class Run:
    """One configuration's folder of a signoff run, and the name of that run."""

    def __init__(self, folder, label, key):
        self.folder = Path(folder)
        self.label = label
        self.key = key
        table = self.folder / "spec" / "values.csv"
        if not table.is_file():
            raise DatasheetError(f"{table}: no such file, so {self.folder} is no finished signoff run")
        self.values = {}
        with open(table, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].replace(",", " ").split()[0]
                value = number(record["value"], f"{table}, row {record['row']}")
                self.values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
        # signoff writes an extraction as NAME.spice and a schematic as NAME.schematic.spice
        netlists = self.folder / "netlists"
        self.extracted = None
        if netlists.is_dir():
            self.extracted = {cell for cell in MACRO_CELLS if (netlists / f"{cell}.spice").is_file()}

    def bench_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        return folder if folder.is_dir() else None


class Sources:
    """The run of each configuration, and the extra runs that may fill the macro's gaps."""

    def __init__(self, runs, extras, cells):
        self.runs = runs
        self.extras = extras
        self.cells = cells
        self.used = set()

    def candidates(self, config):
        return [self.runs[config]] + (self.extras if config == "capmon" else [])

    def looked_in(self, config):
        return ", ".join(str(run.folder) for run in self.candidates(config))

    def row(self, config, name, spec, corners):
        """Values of a row at each corner that some run holds, with the run that gave them."""
        bench, _, figure = spec["figure"].partition(".")
        found = {}
        for corner in corners:
            for run in self.candidates(config):
                values = run.values.get(name, {}).get(corner)
                # An extra run made before the row was added still printed its figure.
                if not values and run.key == "extra" and not spec.get("at") and not spec.get("samples"):
                    folder = run.bench_folder(bench, corner)
                    if folder is not None and (folder / "command.log").is_file():
                        values = printed_figures(folder / "command.log").get(figure)
                if values:
                    found[corner] = (values, run)
                    self.used.add(run.key)
                    break
        return found

    def folder(self, config, bench, corner):
        for run in self.candidates(config):
            folder = run.bench_folder(bench, corner)
            if folder is not None:
                self.used.add(run.key)
                return folder, run
        raise DatasheetError(f"no run holds the {bench} testbench at {corner} (looked in {self.looked_in(config)})")

    def printed(self, config, bench, figure, corner):
        """A figure that a testbench printed at one corner, with the run that printed it."""
        for run in self.candidates(config):
            folder = run.bench_folder(bench, corner)
            if folder is None:
                continue
            values = printed_figures(folder / "command.log").get(figure)
            if values:
                self.used.add(run.key)
                return values, run
        raise DatasheetError(f"no run printed {bench}.{figure} at {corner} (looked in {self.looked_in(config)})")

    def origin(self, bench, run, config="capmon"):
        """What a testbench simulated in a run."""
        if bench == "sequencer":
            return "model, sequencer RTL in Icarus"
        if bench == "flow":
            return "sequencer layout from OpenROAD"
        cells = [cell for cell in MACRO_CELLS if cell in self.cells[config].get(bench, [])]
        if not cells:
            raise DatasheetError(f"the {bench} testbench lists none of the macro's cells")
        if run.extracted is None:
            raise DatasheetError(f"{run.folder / 'netlists'}: no such folder, so the {bench} testbench's "
                                 f"netlists are unknown")
        drawn = [MACRO_CELLS[cell] for cell in cells if cell in run.extracted]
        plain = [MACRO_CELLS[cell] for cell in cells if cell not in run.extracted]
        parts = (["extracted " + " and ".join(drawn)] if drawn else []) + (
            ["schematic " + " and ".join(plain)] if plain else [])
        netlist = ", ".join(parts)
        if bench == "model_fit":
            return f"model fitted to {netlist}"
        if bench == "model":
            return f"model against {netlist}"
        if bench == "whole":
            return f"{netlist}, sequencer RTL"
        return netlist


def repeatability_table(sources, label):
    """One reading's noise and the counts' quantization at each corner, production gate."""
    gate = EXAMPLE_GATE / CLOCK_HZ
    lines = [f".. written by scripts/datasheet.py from the noise and alpha testbenches of the {label}", "",
             f".. list-table:: One reading, two gates of {EXAMPLE_GATE:,} cycles ({1e6 * gate:.0f} us), rms in % of C, "
             f"extracted core and clock generator with the ring's schematic, {label}",
             "   :header-rows: 1", "   :widths: 12 14 12 12 16 14", "",
             "   * - Corner", "     - Noise, estimate from .noise", "     - Ring frequency",
             "     - Counts a gate", "     - Quantization, gate edges at random", "     - Both"]
    for corner in CORNERS:
        noise = sources.printed("capmon", "noise", "reading_pct", corner)[0][0]
        frequency = sources.printed("capmon", "alpha", "f_mhz", corner)[0][0] * 1e6
        alphas = sources.printed("capmon", "alpha", "alpha", corner)[0]
        counts = frequency * gate
        quantization = 100 * QUANTIZATION_COUNTS / (counts * sum(alphas) / len(alphas))
        lines += [f"   * - {corner}", f"     - {noise:.3f}%", f"     - {frequency / 1e6:.2f} MHz",
                  f"     - {counts:,.0f}", f"     - {quantization:.3f}%",
                  f"     - {math.hypot(noise, quantization):.3f}%"]
    return lines + [""]


def sensitivity_table():
    """Drift of f and of one reading per unit of supply, temperature and clock, from make sensitivities."""
    if not SENSITIVITIES.is_file():
        raise DatasheetError(f"{SENSITIVITIES}: no such file, run make sensitivities")
    text = SENSITIVITIES.read_text().splitlines()
    if not text or not text[0].startswith("# written by"):
        raise DatasheetError(f"{SENSITIVITIES}: no line that names the run that wrote it")
    origin = text[0].lstrip("# ").split(";")[0].removeprefix("written by ")
    records = list(csv.DictReader(line for line in text[1:] if line.strip()))
    names = {"vdd": "VDD", "temp": "Temperature", "clock": "Clock frequency"}
    units = {"mV": "mV", "C": "degree C", "%": "% of the clock"}
    lines = [f".. list-table:: Drift at tt, from the alpha testbench by {origin}", "   :header-rows: 1",
             "   :widths: 18 16 20 22", "", "   * - Quantity", "     - Points", "     - f, ppm per unit",
             "     - One reading, % of C per unit"]
    if sorted(record["quantity"] for record in records) != sorted(names):
        raise DatasheetError(f"{SENSITIVITIES}: expected the quantities {', '.join(sorted(names))}")
    for record in records:
        unit = units.get(record["unit"])
        if unit is None:
            raise DatasheetError(f"{SENSITIVITIES}: unknown unit {record['unit']!r}")
        ppm = number(record["ppm_per_unit"], SENSITIVITIES)
        reading = number(record["reading_pct_per_unit"], SENSITIVITIES)
        low, high = (number(record[key], SENSITIVITIES) for key in ("low", "high"))
        lines += [f"   * - {names[record['quantity']]}", f"     - {low:+g} and {high:+g} {record['unit']}",
                  f"     - {ppm:+,.0f} per {unit}", f"     - {reading:+.4f} per {unit}"]
    return lines + [""]


def deck_cells(deck):
    """Subcircuits that a deck's instance lines name; the top cell capmon holds the three blocks."""
    if not deck:
        return []
    found = set()
    for line in (ROOT / deck).read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if line[:1].lower() == "x" and len(words) > 1:
            found.add(words[-1])
    if "capmon" in found:
        found |= set(MACRO_CELLS)
    return sorted(found)


def load_config(path):
    """Rows and testbench cell lists of a configuration with its locked limits."""
    rows, cells = {}, {}
    for part in (path.parent / f"{path.stem}.limits.toml", path):
        if not part.exists():
            continue
        text = tomllib.loads(part.read_text())
        for spec in text.get("spec", []):
            rows[spec["name"]] = spec
        for bench in text.get("bench", []):
            cells[bench["name"]] = bench.get("cell") or deck_cells(bench.get("deck"))
    return rows, cells


def read_pending():
    """Rows that signoff/pending lists, as (configuration, row)."""
    if not PENDING.is_file():
        raise DatasheetError(f"{PENDING}: no such file")
    listed = set()
    for line in PENDING.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        parts = line.split()[0].split(":")
        if len(parts) == 3 and parts[1] == "spec":
            listed.add((parts[0], parts[2]))
    return listed


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{formatted(spec['min'])} to {formatted(spec['max'])}"
    if "min" in spec:
        return f"at least {formatted(spec['min'])}"
    if "max" in spec:
        return f"at most {formatted(spec['max'])}"
    return "none"


def missed_corners(spec, found):
    return [corner for corner, (values, _) in found.items()
            if ("min" in spec and min(values) < spec["min"]) or ("max" in spec and max(values) > spec["max"])]


class Table:
    """Rows of the datasheet's tables, judged against their limits."""

    def __init__(self, sources, configs, pending, draft):
        self.sources = sources
        self.configs = configs
        self.pending = pending
        self.draft = draft
        self.run_keys = {"main": "A", "extra": "B"}
        self.show_runs = False
        self.not_met = []

    def entry(self, config, name, parameter):
        rows, _ = self.configs[config]
        if name.startswith("figure:"):
            return self.printed_entry(config, name[len("figure:"):], parameter)
        if name not in rows:
            raise DatasheetError(f"signoff/{config}.toml and its limits have no row {name}")
        spec = rows[name]
        bench = spec["figure"].partition(".")[0]
        corners = spec.get("corners", CORNERS)
        unit = spec.get("unit") or "none"
        found = self.sources.row(config, name, spec, corners)

        # a row that no run holds stands in signoff/pending, or fails
        if not found and (config, name) in self.pending:
            progress(f"row {name} of {config} is in no run given and stands in signoff/pending")
            self.not_met.append(f"{name} ({config}) is not run yet and stands in signoff/pending")
            return [f"{parameter} (``{name}``)", "not run", "not run", "not run", unit, limit_text(spec), "not run",
                    "none", bench]
        absent = [corner for corner in corners if corner not in found]
        if absent and not (self.draft and "tt" in found):
            raise DatasheetError(f"row {name} of signoff/{config}.toml has no figure at {', '.join(absent)} "
                                 f"in any run given")

        # judge the row, then its stretch goal
        limit = limit_text(spec)
        missed = missed_corners(spec, found)
        status = "met" if not missed else f"missed at {', '.join(missed)}"
        if missed:
            self.not_met.append(f"{name} ({config}) is missed at {', '.join(missed)}")
        if absent:
            status += f", not run at {', '.join(absent)}"
            self.not_met.append(f"{name} ({config}) is not run at {', '.join(absent)} in this draft")
        stretch = rows.get(f"{name}_stretch")
        if stretch:
            stretch_found = self.sources.row(config, stretch["name"], stretch, stretch.get("corners", CORNERS))
            if not stretch_found:
                raise DatasheetError(f"row {stretch['name']} of signoff/{config}.toml is in no run given")
            goal = formatted(stretch.get("min", stretch.get("max")))
            limit += f", stretch {goal} at tt"
            status += ", stretch met" if not missed_corners(stretch, stretch_found) else ", stretch missed"

        run = next(iter(found.values()))[1]
        named = f"{parameter} (``{name}``{'' if config == 'capmon' else ' of ' + config})"
        return self.cells(named, found, corners, unit, limit, status, self.sources.origin(bench, run, config),
                          bench)

    def printed_entry(self, config, figure, parameter):
        bench, _, name = figure.partition(".")
        found = {corner: self.sources.printed(config, bench, name, corner) for corner in CORNERS}
        run = found["tt"][1]
        return self.cells(f"{parameter} (``{figure}``)", found, CORNERS, PRINTED_UNITS[name], "none", "no limit",
                          self.sources.origin(bench, run, config), bench)

    def cells(self, parameter, found, corners, unit, limit, status, source, bench):
        # a row judged away from tt, such as one crossing, has no typical value
        if "tt" in found:
            typical = found["tt"][0]
            typical_text = formatted(typical[0]) if len(typical) == 1 else f"{formatted(min(typical))} to {formatted(max(typical))}"
        else:
            typical_text = "not at tt"
        if bench in SINGLE_RUN:
            low = high = "one run"
        elif corners == ["tt"]:
            low = high = "tt only"
        else:
            every = [value for values, _ in found.values() for value in values]
            low, high = formatted(min(every)), formatted(max(every))
        keys = sorted({run.key for _, run in found.values()})
        return [parameter, low, typical_text, high, unit, limit, status, source, (bench, keys)]

    def write(self, lines, title, entries):
        lines += [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {WIDTHS}", ""]
        for row in [HEADER] + entries:
            row = list(row)
            if isinstance(row[-1], tuple):
                bench, keys = row[-1]
                row[-1] = bench + (" (run " + ", ".join(self.run_keys[key] for key in keys) + ")"
                                   if self.show_runs else "")
            lines.append(f"   * - {row[0]}")
            lines += [f"     - {cell}" for cell in row[1:]]
        lines.append("")


def read_model_sweep():
    if not MODEL_SWEEP.is_file():
        raise DatasheetError(f"{MODEL_SWEEP}: no such file (make model-sweep writes it)")
    text = MODEL_SWEEP.read_text().splitlines()
    match = re.search(r"at commit (\w+)", text[0]) if text and text[0].startswith("#") else None
    if not match:
        raise DatasheetError(f"{MODEL_SWEEP}: the first line does not name the commit of the sweep")
    sweep = {}
    for record in csv.DictReader(line for line in text if not line.startswith("#")):
        step = record["step_alpha"]
        sweep.setdefault(record["corner"], []).append(
            (number(record["dcc"], MODEL_SWEEP), number(record["f_mhz"], MODEL_SWEEP),
             number(step, MODEL_SWEEP) if step else None))
    for corner in CORNERS:
        points = sweep.get(corner, [])
        if len(points) < 3 or any(step is None for _, _, step in points[:-1]):
            raise DatasheetError(f"{MODEL_SWEEP}: too few points or a missing step alpha at {corner}")
    return sweep, match.group(1)


def model_params_origin():
    """The runs that the model's parameter files name as the source of their fits."""
    found = set()
    for corner in CORNERS:
        path = ROOT / "model" / "params" / f"{corner}.svh"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        match = re.search(r"from `(signoff sim [^`]*)` (at commit \w+(?: with local changes)?)", path.read_text())
        if not match:
            raise DatasheetError(f"{path}: its header names no run")
        found.add(match.group(2))
    return " and ".join(sorted(found))


def linearity_points(sources, corner):
    """The linearity sweep's two halves of (dC/C, f in MHz) and its 16 step alphas, from its log."""
    folder, run = sources.folder("capmon", "linearity", corner)
    log = folder / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: no such log")
    halves = []
    for line in log.read_text(errors="replace").splitlines():
        match = SWEEP_LINE.match(line.strip())
        if not match:
            continue
        if match.group(3).startswith("windows"):
            halves.append([])
        if not halves:
            raise DatasheetError(f"{log}: a sweep point comes before the first settled point")
        halves[-1].append((float(match.group(1)) / 100, float(match.group(2))))
    grid = [round(-0.02 + 0.0025 * k, 6) for k in range(17)]
    if [[round(dcc, 6) for dcc, _ in half] for half in halves] != [grid[:9], grid[8:]]:
        raise DatasheetError(f"{log}: the printed sweep is not two halves of dC/C from -2% to +2% in 0.25% steps")

    # check the step alphas against the spread that the testbench printed
    steps = []
    for half in halves:
        steps += list(measure.step_alphas([f for _, f in half], [1 + dcc for dcc, _ in half]))
    spread = measure.alpha_spread_pct(steps)
    printed = printed_figures(log).get("alpha_spread_pct")
    if not printed or abs(printed[0] - spread) > 0.05:
        raise DatasheetError(f"{log}: the printed points give a spread of {spread:.3f}%, "
                             f"the testbench printed {printed}")
    return halves, steps, run


def deck_supply(deck):
    match = re.search(r"^vpad vpad 0 (\S+)$", deck.read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{deck}: no vpad line that gives the supply")
    return number(match.group(1), deck)


def sel_edge(deck):
    """Time at which a deck's SEL source starts its first rise."""
    match = re.search(r"^vsel sel_src 0 pwl\(([^)]*)\)", deck.read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{deck}: no SEL source")
    values = [number(token, deck) for token in match.group(1).split()]
    times, levels = values[0::2], values[1::2]
    for index in range(1, len(levels)):
        if levels[index] > levels[index - 1]:
            return times[index - 1]
    raise DatasheetError(f"{deck}: SEL never rises")


def gds_size(path):
    """Width and height in um of the box around every shape of a flat GDS file."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    data = path.read_bytes()
    offset, unit = 0, None
    xs, ys = [], []
    while offset + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4:
            break
        body = data[offset + 4:offset + length]
        if kind == 0x03:
            raw = body[8:16]
            sign = -1 if raw[0] & 0x80 else 1
            unit = sign * int.from_bytes(raw[1:], "big") / 2 ** 56 * 16.0 ** ((raw[0] & 0x7F) - 64)
        elif kind in (0x0A, 0x0B):
            raise DatasheetError(f"{path}: holds cell references, so it is not flat")
        elif kind == 0x10:
            points = struct.unpack(f">{len(body) // 4}i", body)
            xs += points[0::2]
            ys += points[1::2]
        offset += length
    if unit is None or not xs:
        raise DatasheetError(f"{path}: no units or no shapes")
    return (max(xs) - min(xs)) * unit * 1e6, (max(ys) - min(ys)) * unit * 1e6


def period_frequencies(folder, name, vdd):
    try:
        wave = read_wrdata(folder / name, breakpoints=True)
        return measure.period_frequency(wave["time"], wave["v(pad)"], vdd / 2)
    except (WaveformError, KeyError) as error:
        raise DatasheetError(f"{folder / name}: {error}") from None


def new_figure(plt, title, subtitle, panels=1):
    figure, axes = plt.subplots(1, panels, figsize=(6.4, 4.0), dpi=100)
    subtitle = "\n".join(textwrap.fill(line, 125) for line in subtitle.split("\n"))
    figure.suptitle(title, fontsize=10, y=0.985)
    figure.text(0.5, 0.94, subtitle, ha="center", va="top", fontsize=6.5)
    figure.top = 0.9 - 0.03 * subtitle.count("\n")
    return figure, axes


def finish(figure, axes, bottom=0.0):
    for axis in np.atleast_1d(axes):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.xaxis.label.set_size(7.5)
        axis.yaxis.label.set_size(7.5)
    figure.subplots_adjust(left=0.09, right=0.98, bottom=0.12 + bottom, top=figure.top, wspace=0.28)


# finished plots, written only once every plot and table has been made
PLOTS = {}


def save(plt, figure, name, description):
    from PIL import Image, PngImagePlugin

    # Store the plot with a palette of its own, which takes a third of the RGBA file's size.
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    plt.close(figure)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"written by scripts/datasheet.py from {description}")
    buffer = io.BytesIO()
    image.convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE).save(
        buffer, format="PNG", optimize=True, pnginfo=info)
    if buffer.tell() > LARGEST_PNG:
        raise DatasheetError(f"{name}: {buffer.tell()} bytes, more than {LARGEST_PNG}")
    PLOTS[name] = buffer.getvalue()
    progress(f"made {name} ({buffer.tell() / 1000:.0f} kB)")


def labels_of(runs):
    return " and ".join(sorted({run.label for run in runs}))


def plot_linearity(plt, sources, sweep, sweep_commit):
    progress("linearity: model sweep and linearity testbench at each corner")
    transistor = {corner: linearity_points(sources, corner) for corner in CORNERS}
    runs = [run for _, _, run in transistor.values()]
    netlist = sources.origin("linearity", runs[0])
    figure, (left, right) = new_figure(
        plt, "Frequency and step sensitivity against dC/C",
        f"lines: real-number model (make model-sweep at commit {sweep_commit})\n"
        f"points: linearity testbench, {netlist}, {labels_of(runs)}", panels=2)
    for corner in CORNERS:
        colour = COLOURS[corner]
        dcc = np.array([point[0] for point in sweep[corner]])
        left.plot(100 * dcc, [point[1] for point in sweep[corner]], color=colour, lw=1, label=corner)
        right.plot(50 * (dcc[:-1] + dcc[1:]), [point[2] for point in sweep[corner][:-1]], color=colour, lw=1)

        halves, steps, _ = transistor[corner]
        points = dict(halves[0] + halves[1])
        left.plot([100 * d for d in points], list(points.values()), "o", color=colour, ms=3, mfc="none")
        middles = [50 * (a[0] + b[0]) for half in halves for a, b in zip(half, half[1:])]
        right.plot(middles, steps, "o", color=colour, ms=3, mfc="none")
    left.plot([], [], "-", color="gray", lw=1, label="model")
    left.plot([], [], "o", color="gray", ms=3, mfc="none", label="transistors")
    left.set_xlabel("dC/C (%)")
    left.set_ylabel("ring frequency (MHz)")
    right.set_xlabel("dC/C at the middle of the step (%)")
    right.set_ylabel("step alpha ln(f2/f1)/ln(C2/C1)")
    figure.legend(*left.get_legend_handles_labels(), loc="lower center", ncol=5, fontsize=6.5, frameon=False)
    finish(figure, (left, right), bottom=0.06)
    save(plt, figure, "datasheet_linearity.png", labels_of(runs))
    return labels_of(runs)


def plot_alpha(plt, sources):
    progress("alpha: alpha, function and model testbenches at each corner")
    series = [("alpha", "alpha", "alpha testbench, dC/C of +1% and -1%", "o", -0.15),
              ("function", "alpha_select", "function testbench, SEL with C2 = C1 + 2%", "s", 0.0),
              ("model", "alpha_model", "model testbench, real-number model", "^", 0.15)]
    found = {bench: {corner: sources.printed("capmon", bench, name, corner) for corner in CORNERS}
             for bench, name, _, _, _ in series}
    transistor_runs = [run for bench in ("alpha", "function") for _, run in found[bench].values()]
    model_runs = [run for _, run in found["model"].values()]
    netlist = sources.origin("alpha", transistor_runs[0])
    figure, axis = new_figure(plt, "Sensitivity alpha at each corner",
                              f"alpha and function: {netlist}, {labels_of(transistor_runs)}\n"
                              f"model: real-number model, {labels_of(model_runs)}")
    for bench, _, text, marker, shift in series:
        xs, ys = [], []
        for index, corner in enumerate(CORNERS):
            values = found[bench][corner][0]
            xs += [index + shift] * len(values)
            ys += values
        axis.plot(xs, ys, marker, ms=5, mfc="none", label=text)
    axis.axhline(SPEC_ALPHA, color="tab:red", lw=1, ls="--", label=f"specification, at least {SPEC_ALPHA}")
    axis.axhline(STRETCH_ALPHA, color="tab:gray", lw=1, ls=":", label=f"stretch goal at tt, {STRETCH_ALPHA}")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    axis.set_ylim(0.8, 1.3)
    axis.set_ylabel("alpha = (df/f)/(dC/C)")
    axis.legend(fontsize=6, loc="lower left")
    finish(figure, axis)
    save(plt, figure, "datasheet_alpha.png", labels_of(transistor_runs + model_runs))
    return labels_of(transistor_runs), labels_of(model_runs)


def startup_cases(sources, corner):
    """Per-period frequency of each start-up case at a corner, with its reference time and figures."""
    for run in sources.candidates("capmon"):
        cases = sorted((run.folder / "spec" / "startup").glob(f"{corner}_clk_start_us_*_ramp_us_*"))
        if cases:
            break
    if len(cases) != 4:
        raise DatasheetError(f"{len(cases)} start-up cases at {corner}, 4 expected "
                             f"(looked in {sources.looked_in('capmon')})")
    sources.used.add(run.key)
    found = []
    for case in cases:
        deck = case / "run.sp"
        if not deck.is_file():
            raise DatasheetError(f"{deck}: no such deck")
        params = dict(re.findall(r"^\.param (vdd|ramp_us|clk_start_us)=(\S+)$", deck.read_text(), re.MULTILINE))
        if set(params) != {"vdd", "ramp_us", "clk_start_us"}:
            raise DatasheetError(f"{deck}: no vdd, ramp_us or clk_start_us parameter")
        vdd, ramp_us, clock_us = (number(params[key], deck) for key in ("vdd", "ramp_us", "clk_start_us"))
        figures = printed_figures(case / "post.log")
        if "t90_us" not in figures or "f_final_mhz" not in figures:
            raise DatasheetError(f"{case / 'post.log'}: no t90_us or f_final_mhz")
        t_k, f_k = period_frequencies(case, "startup.dat", vdd)
        found.append({"ramp_us": ramp_us, "clock_us": clock_us, "t_ref": max(ramp_us, clock_us) * 1e-6,
                      "t90_us": figures["t90_us"][0], "f_final": figures["f_final_mhz"][0] * 1e6,
                      "t_k": t_k, "f_k": f_k})
    return found, run


def plot_startup(plt, sources):
    progress("startup: per-period frequency of the startup testbench at tt and ss_cold")
    corners = ["tt", "ss_cold"]
    cases = {corner: startup_cases(sources, corner) for corner in corners}
    runs = [run for _, run in cases.values()]
    netlist = sources.origin("startup", runs[0])
    figure, axes = new_figure(plt, "Start-up after the supply ramp or the clock's start",
                              f"startup testbench, {netlist}, {labels_of(runs)}", panels=2)
    styles = ["-", "--", "-.", ":"]
    for axis, corner in zip(axes, corners):
        final = cases[corner][0][0]["f_final"] / 1e6
        axis.axhspan(0.9 * final, 1.1 * final, color="tab:green", alpha=0.15, lw=0,
                     label="within 10% of the final frequency")
        for style, case in zip(styles, cases[corner][0]):
            axis.plot((case["t_k"] - case["t_ref"]) * 1e6, case["f_k"] / 1e6, style, color=COLOURS[corner], lw=1,
                      label=f"ramp {case['ramp_us']:g} us, clock at {case['clock_us']:g} us, "
                            f"t90 {case['t90_us']:.2f} us")
        axis.axvline(STARTUP_LIMIT_US, color="tab:red", lw=1, ls="--")
        axis.text(STARTUP_LIMIT_US + 0.1, 0.05 * final, "limit", fontsize=6, color="tab:red")
        axis.set_xlim(-2, 6)
        axis.set_ylim(0, 1.5 * final)
        axis.set_xlabel("time after the later of ramp end and clock start (us)")
        axis.set_ylabel("per-period frequency (MHz)")
        axis.legend(fontsize=5, loc="upper left", title=corner, title_fontsize=7)
    finish(figure, axes)
    save(plt, figure, "datasheet_startup.png", labels_of(runs))
    return labels_of(runs)


def plot_step(plt, sources):
    progress("step: per-period frequency around the SEL edge, function testbench at tt")
    folder, run = sources.folder("capmon", "function", "tt")
    deck = folder / "function_ph1.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no such deck")
    edge = sel_edge(deck)
    figures = printed_figures(folder / "command.log")
    for name in ("f1_mhz", "f2_mhz", "overshoot_pct", "loop_tau_us"):
        if name not in figures:
            raise DatasheetError(f"{folder / 'command.log'}: no {name}")
    t_k, f_k = period_frequencies(folder, "function_ph1.dat", deck_supply(deck))
    if t_k[0] > edge - 1.5e-6 or t_k[-1] < edge + 4e-6:
        raise DatasheetError(f"{folder / 'function_ph1.dat'}: the record does not cover 1.5 us before "
                             f"to 4 us after the SEL edge")
    inside = (t_k > edge - 1.5e-6) & (t_k < edge + 5e-6)

    figure, axis = new_figure(plt, "Ring frequency after SEL selects C2 (C2 = C1 + 2%) at tt",
                              f"function testbench, SEL edge in PH1, {sources.origin('function', run)}, {run.label}")
    f1, f2 = figures["f1_mhz"][0], figures["f2_mhz"][0]
    axis.plot((t_k[inside] - edge) * 1e6, f_k[inside] / 1e6, ".", color="black", ms=2, label="per-period frequency")
    axis.axhline(f1, color="tab:blue", lw=1, ls="--", label=f"f1 = {f1:.4f} MHz, C1 selected")
    axis.axhline(f2, color="tab:red", lw=1, ls="--", label=f"f2 = {f2:.4f} MHz, C2 selected")
    axis.axvline(0, color="tab:gray", lw=1)
    axis.text(0.05, f1 + 0.1 * (f2 - f1), "SEL edge", fontsize=6, color="tab:gray")
    axis.text(0.02, 0.95, f"overshoot {figures['overshoot_pct'][0]:.2f}% of the step\n"
              f"63% of the step {figures['loop_tau_us'][0]:.2f} us after the edge",
              transform=axis.transAxes, va="top", fontsize=7)
    axis.set_xlabel("time after the SEL edge (us)")
    axis.set_ylabel("per-period frequency (MHz)")
    axis.legend(fontsize=6, loc="lower right")
    finish(figure, axis)
    save(plt, figure, "datasheet_step.png", run.label)
    return run.label


def plot_model(plt, sources):
    progress("model: model testbench at each corner")
    found = {corner: {name: sources.printed("capmon", "model", name, corner)
                      for name in ("alpha_model", "alpha_macro", "alpha_error_pct")} for corner in CORNERS}
    runs = [run for figures in found.values() for _, run in figures.values()]
    figure, axis = new_figure(plt, "Real-number model against the transistors",
                              f"model testbench, {sources.origin('model', runs[0])}, {labels_of(runs)}")
    for index, corner in enumerate(CORNERS):
        model = found[corner]["alpha_model"][0][0]
        macro = found[corner]["alpha_macro"][0][0]
        error = found[corner]["alpha_error_pct"][0][0]
        axis.errorbar(index + 0.08, macro, yerr=MODEL_AGREEMENT * macro, fmt="o", color="tab:blue", mfc="none",
                      capsize=4, label="whole macro, with the 10% agreement limit" if index == 0 else None)
        axis.plot(index - 0.08, model, "^", color="tab:orange", mfc="none", ms=7,
                  label="model, fitted to the core and ring blocks" if index == 0 else None)
        axis.text(index, (1 + MODEL_AGREEMENT) * macro + 0.02, f"{error:.2f}% apart", ha="center", fontsize=7)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    axis.set_ylim(0.8, 1.35)
    axis.set_ylabel("alpha at dC/C of +1% and -1%")
    axis.legend(fontsize=6, loc="lower right")
    finish(figure, axis)
    save(plt, figure, "datasheet_model.png", labels_of(runs))
    return labels_of(runs)


def main():
    parser = argparse.ArgumentParser(description="capmon datasheet plots and tables")
    parser.add_argument("--run", required=True, type=Path,
                        help="signoff output folder that holds capmon/ and capmon_core/, such as build/signoff")
    parser.add_argument("--label", required=True, help='name of that run, such as "CI run of commit abc1234"')
    parser.add_argument("--extra", action="append", default=[], type=Path,
                        help="a signoff/capmon.toml run folder that fills testbenches the run lacks")
    parser.add_argument("--extra-label", help="name of the extra runs")
    parser.add_argument("--out", type=Path, default=DOC,
                        help="folder for the plots and datasheet_tables.rst (default doc)")
    parser.add_argument("--draft", action="store_true",
                        help="accept a row that the runs hold at tt alone, and mark its other corners not run")
    args = parser.parse_args()
    if args.extra and not args.extra_label:
        parser.error("--extra needs --extra-label")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # open the runs
    progress(f"reading {args.run} ({args.label})")
    runs = {config: Run(args.run / config, args.label, "main") for config in CONFIGS}
    extras = []
    for folder in args.extra:
        progress(f"reading extra run {folder} ({args.extra_label})")
        extras.append(Run(folder, args.extra_label, "extra"))
    configs = {config: load_config(path) for config, path in CONFIGS.items()}
    sources = Sources(runs, extras, {config: cells for config, (_, cells) in configs.items()})
    table = Table(sources, configs, read_pending(), args.draft)

    # make the plots
    sweep, sweep_commit = read_model_sweep()
    plotted = {"linearity_run": plot_linearity(plt, sources, sweep, sweep_commit)}
    plotted["alpha_run"], plotted["alpha_model_run"] = plot_alpha(plt, sources)
    plotted["startup_run"] = plot_startup(plt, sources)
    plotted["step_run"] = plot_step(plt, sources)
    plotted["model_run"] = plot_model(plt, sources)

    # judge the rows
    progress("tables: rows of signoff/capmon.toml and signoff/capmon_core.toml")
    sections = [(title, [table.entry(*row) for row in rows]) for title, rows in
                (("Electrical characteristics", ELECTRICAL), ("Blocks, layout and simulator", BLOCKS),
                 ("Sequencer", LOGIC))]
    if extras and "extra" not in sources.used:
        raise DatasheetError("no figure came from the extra runs, so leave out --extra")
    table.show_runs = "extra" in sources.used

    # work out the figures that the text quotes
    slowest = {corner: sources.printed("capmon", "alpha", "f_mhz", corner)[0] for corner in CORNERS}
    slow_corner = min(CORNERS, key=lambda corner: min(slowest[corner]))
    slow_frequency = min(slowest[slow_corner])
    slow_alpha = min(sources.printed("capmon", "alpha", "alpha", slow_corner)[0])
    counts = slow_frequency * 1e6 * EXAMPLE_GATE / CLOCK_HZ
    core = gds_size(runs["capmon"].folder / "cells" / "capmon_core" / "flat.gds")
    clkgen = gds_size(runs["capmon"].folder / "cells" / "capmon_clkgen" / "flat.gds")

    if table.show_runs:
        run_text = f"run A, the {args.label}, and run B, {args.extra_label}"
    else:
        run_text = f"the {args.label}"
    substitutions = {
        "model_sweep": f"commit {sweep_commit}",
        "model_params": model_params_origin(),
        "slow_corner": slow_corner,
        "slow_frequency": f"{slow_frequency:.2f} MHz",
        "slow_alpha": f"{slow_alpha:.2f}",
        "example_gate": f"{EXAMPLE_GATE:,}",
        "example_time": f"{1e6 * EXAMPLE_GATE / CLOCK_HZ:.0f} us",
        "example_counts": f"{counts:,.0f}",
        "example_resolution": f"{100 / (counts * slow_alpha):.3f}%",
        "core_size": f"{core[0]:.1f} um by {core[1]:.1f} um",
        "clkgen_size": f"{clkgen[0]:.1f} um by {clkgen[1]:.1f} um",
        **plotted,
    }
    sources_text = f"{args.run} ({args.label})" + "".join(f", {folder}" for folder in args.extra) + (
        f" ({args.extra_label})" if extras else "")
    lines = [f".. written by scripts/datasheet.py from {sources_text}", ""]
    lines += [f".. |{name}| replace:: {value}" for name, value in substitutions.items()]
    lines += ["", f"Every figure in these tables is from {run_text}. Min and Max are the smallest and "
              "largest value over the three corners, and Typ gives every value at tt. The sequencer and "
              "flow rows come from one run each. The Source column "
              "says what the testbench simulates, and the Status column judges the row against its limit "
              "in the specification or the project's own rows.", ""]
    # write the tables, then every file at once
    for title, entries in sections:
        table.write(lines, title, entries)
    if table.not_met:
        lines += ["Rows not met:", ""] + [f"- {text}" for text in table.not_met] + [""]
    else:
        lines += ["Every row of the tables above is met.", ""]
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / REPEATABILITY.name).write_text("\n".join(repeatability_table(sources, args.label)
                                                         + sensitivity_table()))
    progress(f"wrote {args.out / REPEATABILITY.name}")
    for name, data in PLOTS.items():
        (args.out / name).write_bytes(data)
        progress(f"wrote {args.out / name}")
    tables = args.out / TABLES.name
    tables.write_text("\n".join(lines))
    rows = sum(len(entries) for _, entries in sections)
    progress(f"wrote {tables} ({rows} rows, {len(table.not_met)} not met)")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet error: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
