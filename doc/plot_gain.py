#!/usr/bin/env python3
"""Bilowa chain gain plot for the README."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = (("typ", "tt, 1.2 V, 27 C"), ("slow", "ss, 1.08 V, 0 C"), ("fast", "ff, 1.32 V, 70 C"))


def main():
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)

    # Run the ac bench at each corner and read its gain
    for corner, label in CORNERS:
        out = ROOT / "build" / "plot" / corner
        print(f"plot: signoff sim ac at {corner}")
        done = subprocess.run(["signoff", "sim", "signoff/bilowa.toml", "ac", "--corner", corner,
                               "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            sys.exit(f"plot: the ac bench failed at {corner}\n{done.stdout}{done.stderr}")
        data = np.loadtxt(out / "spec" / "ac" / corner / "ac_gain.txt")
        if data.ndim != 2 or len(data) < 10:
            sys.exit(f"plot: the ac bench wrote no gain at {corner}")
        axis.semilogx(data[:, 0], data[:, 1], label=f"{corner} ({label})")

    # Mark the limits
    axis.axhline(66, color="gray", linestyle=":", linewidth=1)
    axis.axvline(3e3, color="gray", linestyle=":", linewidth=1)
    axis.axvline(120e3, color="gray", linestyle=":", linewidth=1)
    axis.set_xlim(10, 1e8)
    axis.set_ylim(0, 85)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("v(sl) / v(det) (dB)")
    axis.set_title("Chain gain, extracted core (signoff sim, ac bench)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    target = ROOT / "doc" / "chain_gain.png"
    figure.savefig(target)
    print(f"plot: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
