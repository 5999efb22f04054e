#!/usr/bin/env python3
"""Markdown table of a signoff run's figures, worst value per row and corner"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]


def deck_cells(deck):
    """Subcircuits that a deck's instance lines name; the top cell capmon holds the three blocks."""
    if not deck:
        return None
    found = set()
    for line in Path(deck).read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if line[:1].lower() == "x" and len(words) > 1:
            found.add(words[-1])
    if "capmon" in found:
        found |= {"capmon_core", "capmon_clkgen", "capmon_ring"}
    return sorted(found)


# command testbenches that simulate no transistors, and what they run instead
LOGIC = {"sequencer": "RTL and the model in Icarus", "flow": "RTL through the stock flow"}


def source(spec, cells, drawn):
    """Whether a row's testbench simulates a drawn cell's extraction or schematics only."""
    bench = spec.get("figure", "").partition(".")[0]
    if bench in LOGIC:
        return LOGIC[bench]
    # a testbench without a cell list reads every cell
    listed = cells.get(bench)
    used = sorted(drawn) if not listed else [cell for cell in listed if cell in drawn]
    model = ", and the real-number model in Icarus" if bench.startswith("model") else ""
    if not used:
        return f"schematic{model}"
    rest = ", other cells schematic" if not listed or len(used) < len(listed) else ""
    return f"extracted {', '.join(used)}{rest}{model}"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py signoff/NAME.toml build/signoff/NAME/spec/values.csv")
    config = Path(sys.argv[1])
    rows, cells, drawn = {}, {}, set()
    for path in (config.parent / f"{config.stem}.limits.toml", config):
        # a configuration of the project's own has no locked limits file
        if not path.exists():
            continue
        text = tomllib.loads(path.read_text())
        for spec in text.get("spec", []):
            rows[spec["name"]] = spec
        for bench in text.get("bench", []):
            cells[bench["name"]] = bench.get("cell") or deck_cells(bench.get("deck"))
        drawn |= {cell["name"] for cell in text.get("cell", []) if cell.get("layout")}
        library = text.get("library", {})
        if library.get("layout"):
            drawn |= set(library.get("cells", []))
    values = {}
    with open(sys.argv[2], newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].replace(",", " ").split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    if not values:
        sys.exit(f"results_table: no figures in {sys.argv[2]}")

    # print the worst value against each bound
    print("| Row | " + " | ".join(CORNERS) + " | Limit | Unit | Source |")
    print("|---|" + "---|" * len(CORNERS) + "---|---|---|")
    for name, spec in rows.items():
        if name not in values:
            continue
        found_cells = []
        for corner in CORNERS:
            found = values[name].get(corner)
            if not found:
                found_cells.append("")
                continue
            if "min" in spec and "max" in spec:
                found_cells.append(f"{min(found):.4g} to {max(found):.4g}")
                continue
            worst = min(found) if "min" in spec else max(found)
            found_cells.append(f"{worst:.4g}")
        limit = " to ".join(str(spec[key]) for key in ("min", "max") if key in spec)
        if "min" in spec and "max" not in spec:
            limit = f"at least {spec['min']}"
        elif "max" in spec and "min" not in spec:
            limit = f"at most {spec['max']}"
        stretch = " (stretch)" if spec.get("stretch") else ""
        print(f"| {name}{stretch} | " + " | ".join(found_cells) + f" | {limit} | {spec.get('unit', '')} | {source(spec, cells, drawn)} |")


if __name__ == "__main__":
    main()
