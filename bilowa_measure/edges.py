"""Raw wake bit edges against the keyed marks of a packet."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .bits import _wave_arrays, read_wave
from .ngspice import OutputError


def crossings(times, values, level):
    """Return (rise times, fall times) where the wave crosses level, interpolated linearly."""
    times, values = _wave_arrays(times, values)
    above = values > level
    change = np.flatnonzero(above[1:] != above[:-1])
    first, second = values[change], values[change + 1]
    moment = times[change] + (level - first) / (second - first) * (times[change + 1] - times[change])
    rising = above[change + 1]
    return moment[rising], moment[~rising]


def mark_delays(key_times, key, wake_times, wake, threshold, chip_time):
    """Return one (chips, rise delay, fall delay) for each keyed mark.

    chips is the mark's length in whole chips. Each mark must raise the raw bit once after it
    starts and drop it once before the next mark starts.
    """
    starts, ends = crossings(key_times, key, 0.5)
    rises, falls = crossings(wake_times, wake, threshold)
    if len(starts) == 0 or len(starts) != len(ends) or np.any(ends <= starts):
        raise OutputError("the keying wave holds no whole marks")

    marks = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        following = starts[index + 1] if index + 1 < len(starts) else np.inf
        up = rises[(rises >= start) & (rises < end)]
        down = falls[(falls >= start) & (falls < following)]
        if len(up) != 1 or len(down) != 1 or down[0] <= up[0]:
            raise OutputError(
                f"mark {index} at {start * 1e6:.3f} us: {len(up)} rises and {len(down)} falls "
                "of the raw bit, expected one each"
            )
        chips = int(round((end - start) / chip_time))
        marks.append((chips, up[0] - start, down[0] - end))
    return marks


def summary(marks):
    """Return the figures that the correlator's testbench takes, in ns."""
    figures = {}
    rises = [rise for _, rise, _ in marks]
    figures["rise_min_ns"] = min(rises) * 1e9
    figures["rise_max_ns"] = max(rises) * 1e9
    for chips, name in ((1, "single"), (2, "double")):
        falls = [fall for length, _, fall in marks if length == chips]
        highs = [fall - rise for length, rise, fall in marks if length == chips]
        if not falls:
            raise OutputError(f"the packet holds no {name} mark")
        figures[f"{name}_fall_min_ns"] = min(falls) * 1e9
        figures[f"{name}_fall_max_ns"] = max(falls) * 1e9
        figures[f"{name}_excess_min_ns"] = min(highs) * 1e9
        figures[f"{name}_excess_max_ns"] = max(highs) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilowa_measure.edges")
    parser.add_argument("--dir", help="run folder, overrides SIGNOFF_DIR")
    parser.add_argument("--chip-us", type=float, default=50.0, help="chip length")
    args = parser.parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        supply = os.environ.get("SIGNOFF_VDD")
        if not folder or not supply:
            raise OutputError("set SIGNOFF_DIR and SIGNOFF_VDD, or pass --dir")
        folder = Path(folder)
        key_times, key = read_wave(folder / "key.txt")
        wake_times, wake = read_wave(folder / "wake.txt")
        marks = mark_delays(key_times, key, wake_times, wake, float(supply) / 2,
                            args.chip_us * 1e-6)
    except (OutputError, ValueError) as error:
        print(f"edges: error: {error}", file=sys.stderr)
        return 1

    # List every mark, then the figures
    print(f"edges: {len(marks)} marks")
    for chips, rise, fall in marks:
        print(f"edges: {chips} chip mark, rise {rise * 1e9:.1f} ns, fall {fall * 1e9:.1f} ns")
    for name, value in summary(marks).items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
