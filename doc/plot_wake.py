#!/usr/bin/env python3
"""Bilowa wake waveform plot for the datasheet."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "datasheet" / "wake_slow"
RUN = OUT / "spec" / "wake_slow" / "slow"
MARK = (0.525, 5.525)


def figures(log):
    """The name = number lines of a run log."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    # Run the wake bench at slow, about 35 minutes on one core
    # --reuse plots the waveform of an earlier run, so the plot can be redrawn alone.
    if "--reuse" not in sys.argv[1:]:
        print("plot: signoff sim wake_slow at slow, about 35 minutes")
        done = subprocess.run(["signoff", "sim", "datasheet/datasheet.toml", "wake_slow", "--corner", "slow",
                               "--samples", "0", "--out", str(OUT)], cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, end="")
        if done.returncode:
            sys.exit(f"plot: the wake_slow bench failed\n{done.stderr}")

    # Read the waveform and the bench's own figures
    path = RUN / "wake_wave.txt"
    if not path.is_file():
        sys.exit(f"plot: {path} is missing")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 1000:
        sys.exit(f"plot: {path} holds {len(data)} rows, expected 1051 on a 10 ns grid")
    found = figures(RUN / "run.log")
    for name in ("high_frac", "low_frac", "delay_us", "recovery_us"):
        if name not in found:
            sys.exit(f"plot: {RUN / 'run.log'} has no {name}")
        print(f"plot: {name} = {found[name]:.4g}")
    time_us = data[:, 0] * 1e6
    wake, sl, det, vth = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    rest = time_us < MARK[0]

    # Draw wake, the slicer input with its threshold, and the detector step
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 3.6), dpi=100, sharex=True)
    axes[0].plot(time_us, wake, color="C0")
    axes[0].set_ylabel("wake (V)", fontsize=8)
    axes[1].plot(time_us, sl * 1e3, color="C1", label="sl")
    axes[1].plot(time_us, vth * 1e3, color="gray", linestyle="--", label="vth")
    axes[1].set_ylabel("sl, vth (mV)", fontsize=8)
    axes[1].legend(fontsize=7, loc="center right")
    axes[2].plot(time_us, (det - det[rest].mean()) * 1e3, color="C2")
    axes[2].set_ylabel("det (mV)", fontsize=8)
    axes[2].set_xlabel("time (us)", fontsize=8)
    end = MARK[1] + found["recovery_us"]
    for axis in axes:
        axis.axvspan(*MARK, color="gold", alpha=0.15, linewidth=0)
        axis.axvline(end, color="C3", linestyle=":", linewidth=1)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[2].set_xlim(0, time_us[-1])
    axes[0].set_title(f"Wake bench, -40 dBm mark, slow (ss, 1.08 V, 0 C), recovery {found['recovery_us']:.2f} us\n"
                      "extracted core, schematic match, slicer and bias (signoff sim, wake_slow bench)", fontsize=8)
    figure.tight_layout(pad=0.4, h_pad=0.2)
    target = ROOT / "doc" / "wake_slow.png"
    figure.savefig(target)
    print(f"plot: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
