"""Sensitivity bench post script."""

import argparse
import os
import sys
from pathlib import Path

from .ngspice import OutputError, read_table, read_values, require
from .noise import rms
from .sensitivity import dbm, sensitivity_w

F_LOW = 100.0
F_HIGH = 1e6


def _run_folder(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bilowa_measure.sens")
    parser.add_argument("--dir", help="run folder, overrides SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OutputError("no run folder, set SIGNOFF_DIR or pass --dir")
    return Path(folder)


def measure(folder):
    """Return the sensitivity results for one run folder, in print order."""
    # Read the noise spectrum and the log
    table = read_table(folder / "noise.txt", 2)
    values = read_values(folder / "run.log")
    gain = require(values, "gain_10k")
    responsivity = require(values, "resp_v_per_w")
    x_mv = require(values, "x_mv")
    print(
        f"sens: read {len(table)} noise points from {table[0, 0]:g} Hz "
        f"to {table[-1, 0]:g} Hz, gain_10k {gain:g}, "
        f"resp_v_per_w {responsivity:g}, x_mv {x_mv:g}"
    )

    # Integrate noise and refer it to the detector
    noise_sl = rms(table[:, 0], table[:, 1], F_LOW, F_HIGH)
    if noise_sl <= 0:
        raise OutputError("zero noise at sl")
    watts = sensitivity_w(noise_sl, gain, responsivity)

    return {
        "noise_sl_mv": noise_sl * 1e3,
        "noise_det_uv": noise_sl / gain * 1e6,
        "sensitivity_dbm": dbm(watts),
        "x_over_noise": x_mv / (noise_sl * 1e3),
    }


def main(argv=None):
    try:
        results = measure(_run_folder(argv))
    except (OutputError, ValueError) as error:
        print(f"sens: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.7g}")
    print("note: sensitivity_dbm is an estimate from .noise (ngspice devices are silent in transient)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
