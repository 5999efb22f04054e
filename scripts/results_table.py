#!/usr/bin/env python3
"""Markdown table of a signoff run's figures, worst value per row and corner"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py signoff/NAME.toml build/signoff/NAME/spec/values.csv")
    config = Path(sys.argv[1])
    rows = {}
    for path in (config.parent / f"{config.stem}.limits.toml", config):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = spec
    values = {}
    with open(sys.argv[2], newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].replace(",", " ").split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    if not values:
        sys.exit(f"results_table: no figures in {sys.argv[2]}")

    # print the worst value against each bound
    print("| Row | " + " | ".join(CORNERS) + " | Limit | Unit |")
    print("|---|" + "---|" * len(CORNERS) + "---|---|")
    for name, spec in rows.items():
        if name not in values:
            continue
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner)
            if not found:
                cells.append("")
                continue
            if "min" in spec and "max" in spec:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
                continue
            worst = min(found) if "min" in spec else max(found)
            cells.append(f"{worst:.4g}")
        limit = " to ".join(str(spec[key]) for key in ("min", "max") if key in spec)
        if "min" in spec and "max" not in spec:
            limit = f"at least {spec['min']}"
        elif "max" in spec and "min" not in spec:
            limit = f"at most {spec['max']}"
        stretch = " (stretch)" if spec.get("stretch") else ""
        print(f"| {name}{stretch} | " + " | ".join(cells) + f" | {limit} | {spec.get('unit', '')} |")


if __name__ == "__main__":
    main()
