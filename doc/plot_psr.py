#!/usr/bin/env python3
"""Bilowa supply rejection plot for the datasheet."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "datasheet" / "psr"
CORNERS = (("typ", "tt, 1.2 V, 27 C"), ("slow", "ss, 1.08 V, 0 C"), ("fast", "ff, 1.32 V, 70 C"))


def main():
    # Run the psr bench at the three corners
    print("plot: signoff sim psr at typ, slow and fast")
    done = subprocess.run(["signoff", "sim", "signoff/bilowa.toml", "psr", "--samples", "0",
                           "--out", str(OUT)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode:
        sys.exit(f"plot: the psr bench failed\n{done.stderr}")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, label in CORNERS:
        path = OUT / "spec" / "psr" / corner / "psr.txt"
        if not path.is_file():
            sys.exit(f"plot: {path} is missing")
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != 4 or len(data) < 100:
            sys.exit(f"plot: {path} is not the psr bench's four columns")
        frequency, rejection = data[:, 0], data[:, 1]
        band = (frequency >= 1e3) & (frequency <= 200e3)
        print(f"plot: {corner} least rejection {rejection[band].min():.1f} dB from 1 to 200 kHz")
        axis.semilogx(frequency, rejection, label=f"{corner} ({label})")

    # Mark the row and the band
    axis.axhline(30, color="gray", linestyle=":", linewidth=1)
    for edge in (1e3, 200e3):
        axis.axvline(edge, color="gray", linestyle=":", linewidth=1)
    axis.set_xlim(500, 500e3)
    axis.set_ylim(0, 60)
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("rejection referred to det (dB)")
    axis.set_title("Supply rejection, extracted core, schematic match, slicer and bias (psr bench)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    target = ROOT / "doc" / "psr.png"
    figure.savefig(target)
    print(f"plot: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
