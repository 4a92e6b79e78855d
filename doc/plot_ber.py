#!/usr/bin/env python3
"""Bilowa bit-error rate plot for the datasheet."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "sweeps" / "ber.json"
POWERS = [-60.0 + 2 * k for k in range(11)]
FLOOR = 1e-4


def main():
    print(f"plot: reading {SOURCE.relative_to(ROOT)}")
    try:
        results = json.loads(SOURCE.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"plot: cannot read {SOURCE}: {error}, run make ber")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)

    # Draw the nominal run and the worst sample of each corner
    for corner, colour in (("typ", "tab:blue"), ("slow", "tab:orange")):
        if corner not in results:
            sys.exit(f"plot: no {corner} results in {SOURCE}")
        runs = {run["run"]: run for run in results[corner]["runs"]}
        for name, style in ((corner, "-"), (results[corner]["worst"], "--")):
            rates = runs[name]["rates"]
            if len(rates) != len(POWERS):
                sys.exit(f"plot: {name} has {len(rates)} rates, expected {len(POWERS)}")
            label = f"{corner} nominal" if name == corner else f"{corner} worst sample ({name.rsplit('_', 1)[1]})"
            axis.semilogy(POWERS, [max(rate, FLOOR) for rate in rates], style, color=colour, marker="o",
                          markersize=3, label=label)

    # Mark the target and the row
    axis.axhline(1e-3, color="gray", linestyle=":", linewidth=1)
    axis.axvline(-45, color="gray", linestyle=":", linewidth=1)
    axis.set_ylim(FLOOR * 0.8, 1)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("bit-error rate (1000 bits)")
    axis.set_title("100 kbps Manchester, Verilog-A model with seeded noise (make ber)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    target = ROOT / "doc" / "ber.png"
    figure.savefig(target)
    print(f"plot: wrote {target.relative_to(ROOT)} (rates of 0 drawn at {FLOOR:g})")


if __name__ == "__main__":
    main()
