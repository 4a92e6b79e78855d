#!/usr/bin/env python3
"""Bilowa datasheet tables."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
CORNERS = ("typ", "slow", "fast")
DRAWN = ("detector", "gain_stage", "servo", "core")
IN_CORE = {"detector": 1, "gain_stage": 3, "servo": 3}
UNDRAWN = ("bias", "slicer")

# The loop bench places the drawn leaf cells, every other bench the drawn core.
# The model rows compare the Verilog-A model, fitted to block runs of the drawn cells, with the core.
SOURCE = {
    "servo_stability": "extracted leaf cells",
    "model_gain": "model against extracted core",
    "model_chain_gain": "model from extracted blocks",
}
BENCH_SOURCE = {
    "correlator": "correlator RTL in Icarus",
    "correlator_flow": "routed correlator, OpenROAD flow",
}

# Area estimate of the undrawn cells
# The allowance covers a device's contacts, diffusion ends and gate contact. The factor lies
# between the drawn servo and detector, measured against the same estimate (see the table).
ALLOWANCE_UM2 = 10
ROUTING_FACTOR = 2.0

BLOCKS = (("det", "Detector", "detector"), ("stage1", "Gain stage 1", "gain_stage"),
          ("stage2", "Gain stage 2", "gain_stage"), ("stage3", "Gain stage 3", "gain_stage"),
          ("servo1", "Servo 1", "servo"), ("servo2", "Servo 2", "servo"), ("servo3", "Servo 3", "servo"),
          ("slicer", "Slicer", "slicer"), ("bias", "Bias tree, 100 nA host current included", "bias"))


def replace_block(text, name, lines):
    begin = f"<!-- {name}: written by doc/datasheet_tables.py -->"
    end = f"<!-- end of {name} -->"
    if begin not in text or end not in text:
        sys.exit(f"tables: {DATASHEET.name} has no block {name}")
    head, rest = text.split(begin, 1)
    return head + "\n".join([begin, ""] + lines + ["", end]) + rest.split(end, 1)[1]


def log_figures(path):
    """The name = number lines of a run log, first value of each name."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found.setdefault(match.group(1), float(match.group(2)))
    return found


def spec_rows():
    """The spec rows of the configuration, locked ones first."""
    found = []
    for name in ("signoff/bilowa.limits.toml", "signoff/bilowa.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def row_lines(values, run):
    print(f"tables: reading {values}")
    with values.open() as handle:
        records = list(csv.DictReader(handle))
    if not records:
        sys.exit(f"tables: {values} holds no values")
    labels = sorted({record["netlist"] for record in records})
    print(f"tables: {len(records)} values, netlist column {', '.join(labels)}")

    # Collect values by row and corner
    table = {}
    for record in records:
        corner, *where = record["where"].split()
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        table.setdefault(record["row"], {}).setdefault(corner, []).append((value, " ".join(where)))

    lines = [f"Figures from {run}. Every bench simulates the extracted layout of the drawn cells, and the "
             "match, the slicer and the bias tree from their schematics, because they are not drawn. "
             "A corner's figure is the worst of the values listed under Taken over. A blank cell is a corner "
             "at which the row is not judged. The correlator's rows run once and stand in the typ column.", "",
             "| Row | Figure | Limit | typ | slow | fast | Taken over | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in spec_rows():
        if "min" in row and "max" in row:
            limit = f"{row['min']:g} to {row['max']:g}"
        else:
            limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        unit = row.get("unit", "")
        judged = row.get("corners", list(CORNERS))
        found = table.get(row["name"], {})
        cells, status, taken = [], "met", ""
        for corner in CORNERS:
            if corner not in judged:
                cells.append("")
                continue
            entries = found.get(corner)
            if not entries:
                cells.append("not run")
                continue
            numbers = [value for value, _ in entries]
            taken = taken or taken_over(row, entries)
            if any(math.isnan(value) for value in numbers):
                cells.append("no value")
                status = "unmet"
                continue
            value = min(numbers) if "min" in row else max(numbers)
            good = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
            cells.append(f"{value:.4g}" if good else f"{value:.4g} (unmet)")
            status = status if good else "unmet"
        if not found:
            status = "not run"
        if row.get("stretch"):
            status += ", stretch"
        title = f"{row['name']} ({unit})" if unit else row["name"]
        bench = row["figure"].split(".")[0]
        origin = SOURCE.get(row["name"], BENCH_SOURCE.get(bench, "extracted core")) if found else ""
        lines.append(f"| {title} | {row['figure']} | {limit} | " + " | ".join(cells)
                     + f" | {taken} | {origin} | {status} |")
    print(f"tables: {len(lines) - 4} rows")
    return lines


def taken_over(row, entries):
    """Words for the runs behind one corner's figure."""
    temps = sorted({int(m) for _, where in entries for m in re.findall(r"temp=(-?\d+)", where)})
    samples = {m for _, where in entries for m in re.findall(r"sample (\d+)", where)}
    if samples:
        text = f"{len(samples)} mismatch samples"
        return text + f" at {' and '.join(map(str, temps))} C" if temps else text
    if len(entries) > 1:
        return f"{len(entries)} loops" if row["figure"].startswith("loop.") else f"{len(entries)} values"
    return "one run"


def power_lines(folder, run, values, values_run):
    print(f"tables: reading power_blocks runs in {folder}")
    found = {}
    for corner in CORNERS:
        log = folder / "spec" / "power_blocks" / corner / "run.log"
        if not log.is_file():
            print(f"tables: no power_blocks run at {corner}")
            continue
        figures = log_figures(log)
        missing = [key for key, _, _ in BLOCKS if f"{key}_uw" not in figures] + \
                  [key for key in ("power_uw", "sum_uw") if key not in figures]
        if missing:
            sys.exit(f"tables: {log} lacks {', '.join(missing)}")
        found[corner] = figures
        print(f"tables: {corner} {figures['sum_uw']:.3f} uW in the blocks, {figures['power_uw']:.3f} uW from vdd")
    if "typ" not in found:
        sys.exit("tables: the power_blocks run at typ is missing")

    # Check the total against the power bench
    with values.open() as handle:
        bench = [float(r["value"]) for r in csv.DictReader(handle) if r["row"] == "power" and r["where"] == "typ"]
    if not bench:
        sys.exit(f"tables: {values} has no power row at typ")
    difference = found["typ"]["sum_uw"] / bench[0] - 1
    print(f"tables: power bench {bench[0]:.3f} uW at typ, blocks differ by {difference:+.2%}")
    if abs(difference) > 0.03:
        sys.exit("tables: the blocks' sum is more than 3% off the power bench")

    columns = [corner for corner in CORNERS if corner in found]
    total = found["typ"]["sum_uw"]
    lines = [f"Idle supply power in uW from {run}. This deck places the drawn leaf cells (extracted) with "
             "the slicer and the bias tree from their schematics, each on its own supply ammeter, and not the "
             "drawn core. The share is at typ.", "",
             "| Block | Cell | " + " | ".join(columns) + " | Share |",
             "|---|---|" + "---|" * len(columns) + "---|"]
    for key, label, cell in BLOCKS:
        numbers = " | ".join(f"{found[corner][key + '_uw']:.3f}" for corner in columns)
        lines.append(f"| {label} | {cell} | {numbers} | {found['typ'][key + '_uw'] / total:.1%} |")
    numbers = " | ".join(f"{found[corner]['sum_uw']:.3f}" for corner in columns)
    lines.append(f"| Sum of the blocks | | {numbers} | 100% |")
    numbers = " | ".join(f"{found[corner]['power_uw']:.3f}" for corner in columns)
    lines.append(f"| Supply source | | {numbers} | |")
    lines += ["", f"The power bench on the drawn core gives {bench[0]:.3f} uW at typ in {values_run}, "
              f"and the sum of the blocks differs from it by {difference:+.2%}."]
    return lines


def device_area(cell):
    """MIM and resistor area at w times l, MOS at w times l plus the allowance, in um2."""
    parts = {"mim": 0.0, "mos": 0.0, "res": 0.0, "devices": 0}
    for line in (ROOT / "ip" / f"{cell}.sp").read_text().splitlines():
        line = line.split("$")[0]
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        size = dict(re.findall(r"(\w+)=([\d.]+)u", line))
        if "cap_cmim" in words:
            parts["mim"] += float(size["w"]) * float(size["l"])
        elif any(word.startswith("sg13_lv_") for word in words):
            parts["mos"] += float(size["w"]) * float(size["l"]) + ALLOWANCE_UM2
            parts["devices"] += 1
        elif "rhigh" in words:
            parts["res"] += float(size["w"]) * float(size["l"]) + ALLOWANCE_UM2
            parts["devices"] += 1
    parts["sum"] = parts["mim"] + parts["mos"] + parts["res"]
    return parts


def area_lines(reports, run):
    areas = {}
    for cell in DRAWN:
        path = reports / cell / "report.json"
        print(f"tables: reading {path}")
        if not path.is_file():
            sys.exit(f"tables: {path} is missing")
        figures = json.loads(path.read_text())["figures"]
        if f"{cell}.area_um2" not in figures:
            sys.exit(f"tables: {path} has no {cell}.area_um2")
        areas[cell] = figures[f"{cell}.area_um2"]
        print(f"tables: {cell} {areas[cell]:.0f} um2")

    # Drawn cells against the device estimate
    lines = [f"Drawn areas from the cell configurations' reports in {run}. The device estimate counts MIM "
             f"caps and rhigh at w times l and every MOS at w times l plus {ALLOWANCE_UM2} um2, with "
             f"{ALLOWANCE_UM2} um2 on each resistor as well.", "",
             "| Cell | Drawn (um2) | In the core | Device estimate (um2) | Drawn over estimate |",
             "|---|---|---|---|---|"]
    leaves = 0.0
    for cell in DRAWN[:-1]:
        estimate = device_area(cell)["sum"]
        leaves += IN_CORE[cell] * areas[cell]
        lines.append(f"| {cell} | {areas[cell]:.0f} | {IN_CORE[cell]} | {estimate:.0f} | "
                     f"{areas[cell] / estimate:.2f} |")
    lines.append(f"| core | {areas['core']:.0f} | | {leaves:.0f} in its leaf cells | "
                 f"{areas['core'] / leaves:.2f} over its leaf cells |")

    # Undrawn cells, estimated
    lines += ["", f"The bias tree and the slicer are not drawn. Their estimate is the device area times a routing "
              f"factor of {ROUTING_FACTOR:g}, which lies between the drawn servo and detector above once the "
              "core's own overhead is added.", "",
              "| Cell | MIM (um2) | MOS (um2) | rhigh (um2) | Devices | Estimate (um2) |",
              "|---|---|---|---|---|---|"]
    total = areas["core"]
    for cell in UNDRAWN:
        parts = device_area(cell)
        estimate = parts["sum"] * ROUTING_FACTOR
        total += estimate
        print(f"tables: {cell} devices {parts['sum']:.0f} um2, estimate {estimate:.0f} um2")
        lines.append(f"| {cell} | {parts['mim']:.0f} | {parts['mos']:.0f} | {parts['res']:.0f} | "
                     f"{parts['devices']} | {estimate:.0f} |")
    lines += ["", "| Whole core | Area |", "|---|---|",
              f"| drawn core | {areas['core']:.0f} um2 |",
              f"| drawn core, bias tree and slicer | {total:.0f} um2 ({total / 1e6:.3f} mm2), estimate |"]
    print(f"tables: whole core {total:.0f} um2")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's tables into doc/datasheet.md.")
    parser.add_argument("--values", type=Path, required=True, help="spec/values.csv of a signoff/bilowa.toml run")
    parser.add_argument("--run", required=True, help="words naming that run")
    parser.add_argument("--reports", type=Path, required=True, help="folder with CELL/report.json of the cells")
    parser.add_argument("--power", type=Path, required=True, help="--out folder of the power_blocks sim")
    parser.add_argument("--power-run", help="words naming the power_blocks run")
    arguments = parser.parse_args()
    if not arguments.power_run:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        arguments.power_run = f"`signoff sim datasheet/datasheet.toml power_blocks` on commit {commit}"

    text = DATASHEET.read_text()
    text = replace_block(text, "rows", row_lines(arguments.values, arguments.run))
    text = replace_block(text, "power", power_lines(arguments.power, arguments.power_run, arguments.values, arguments.run))
    text = replace_block(text, "area", area_lines(arguments.reports, arguments.run))
    DATASHEET.write_text(text)
    print(f"tables: wrote {DATASHEET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
