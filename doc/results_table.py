#!/usr/bin/env python3
"""Bilowa README results table from a sign-off run."""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by doc/results_table.py -->"
END = "<!-- end of results -->"
CORNERS = ("typ", "slow", "fast")


def rows():
    """The spec rows of the configuration, locked ones first."""
    found = []
    for name in ("signoff/bilowa.limits.toml", "signoff/bilowa.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def worst(values, row):
    """The worst of a row's values against its bound."""
    if "min" in row:
        return min(values)
    return max(values)


def meets(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py VALUES_CSV RUN_NAME")
    source, run = Path(sys.argv[1]), sys.argv[2]
    print(f"results: reading {source}")
    with source.open() as handle:
        records = list(csv.DictReader(handle))
    if not records:
        sys.exit(f"results: {source} holds no values")

    # Collect values by row and corner
    table = {}
    for record in records:
        corner = record["where"].split()[0]
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        table.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))

    # Write one line a row
    lines = [BEGIN, "",
             f"Figures from {run}. Every figure comes from the schematic netlists, none yet from an extracted layout.",
             "A corner's figure is its worst value over temperature and mismatch samples.", "",
             "| Row | Limit | typ | slow | fast | Status |", "|---|---|---|---|---|---|"]
    for row in rows():
        limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        unit = row.get("unit", "")
        cells, status = [], "met"
        for corner in CORNERS:
            found = table.get(row["name"], {}).get(corner)
            if not found:
                cells.append("")
                continue
            values = [value for value, _ in found]
            if any(math.isnan(value) for value in values):
                cells.append("no value")
                status = "unmet"
                continue
            value = worst(values, row)
            mark = "" if meets(value, row) else " (unmet)"
            status = status if meets(value, row) else "unmet"
            cells.append(f"{value:.4g}{mark}")
        if not any(cells):
            status = "not run, no bench yet"
        if row.get("stretch"):
            status += ", stretch"
        title = f"{row['name']} ({unit})" if unit else row["name"]
        lines.append(f"| {title} | {limit} | " + " | ".join(cells) + f" | {status} |")
    lines += ["", END]

    # Replace the block in the README
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md has no results block")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(head + "\n".join(lines) + tail)
    print(f"results: wrote {len(lines) - 9} rows into README.md")


if __name__ == "__main__":
    main()
