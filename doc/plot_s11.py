#!/usr/bin/env python3
"""Bilowa input reflection plot for the datasheet."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "datasheet" / "s11"
CORNERS = (("typ", "tt, 1.2 V, 27 C"), ("slow", "ss, 1.08 V, 0 C"), ("fast", "ff, 1.32 V, 70 C"))


def main():
    # Run the sweep at the three corners
    print("plot: signoff sim s11_sweep at typ, slow and fast")
    done = subprocess.run(["signoff", "sim", "datasheet/datasheet.toml", "s11_sweep", "--samples", "0",
                           "--out", str(OUT)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode:
        sys.exit(f"plot: the s11_sweep bench failed\n{done.stderr}")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, label in CORNERS:
        path = OUT / "spec" / "s11_sweep" / corner / "s11_sweep.txt"
        if not path.is_file():
            sys.exit(f"plot: {path} is missing")
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or len(data) < 400:
            sys.exit(f"plot: {path} holds {len(data)} points, expected 401")
        frequency, s11_db = data[:, 0], data[:, 1]
        at_carrier = np.interp(2.4e9, frequency, s11_db)
        print(f"plot: {corner} S11 at 2.4 GHz {at_carrier:.1f} dB, least {s11_db.min():.1f} dB "
              f"at {frequency[s11_db.argmin()] / 1e9:.3f} GHz")
        axis.plot(frequency / 1e9, s11_db, label=f"{corner} ({label})")

    # Mark the limit and the carrier
    axis.axhline(-8, color="gray", linestyle=":", linewidth=1)
    axis.axvline(2.4, color="gray", linestyle=":", linewidth=1)
    axis.set_xlim(2.0, 2.8)
    axis.set_ylim(-40, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("S11 at rfin, extracted core, schematic match (signoff sim, s11_sweep bench)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    target = ROOT / "doc" / "s11.png"
    figure.savefig(target)
    print(f"plot: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
