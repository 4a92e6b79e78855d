"""Noise at sl by device, from the integrated noise of one .noise run."""

import argparse
import os
import re
import sys
from pathlib import Path

from .ngspice import OutputError

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SOURCE = re.compile(r"^onoise_total_[a-z]\.xdut\.(\S+?)\.(?:nsg13_lv_[np]mos|nr1|r1)_(.+)$")
KINDS = {
    "flicker": "flicker",
    "1overf": "flicker",
    "body 1/f noise": "flicker",
    "igig": "gate",
    "igs": "gate",
    "igd": "gate",
}
SHOWN = 12


def kind(source):
    """Return white, flicker or gate for one noise generator of a device."""
    return KINDS.get(source, "white")


def read_split(path):
    """Return the total rms noise and each device's power by kind, from 'print all' of noise2."""
    if not path.is_file():
        raise OutputError(f"no noise split at {path}")
    total = None
    devices = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        name, _, value = text.partition(" = ")
        if not value:
            raise OutputError(f"{path.name}:{number}: not 'name = number': {text!r}")
        try:
            volts = float(value)
        except ValueError as error:
            raise OutputError(f"{path.name}:{number}: {error}") from None
        if name == "onoise_total":
            total = volts
            continue
        match = SOURCE.match(name)
        if not match:
            continue
        device, source = match.groups()
        parts = devices.setdefault(device, {"white": 0.0, "flicker": 0.0, "gate": 0.0})
        parts[kind(source)] += volts ** 2
    if total is None or total <= 0:
        raise OutputError(f"{path.name}: no onoise_total")
    if not devices:
        raise OutputError(f"{path.name}: no device noise")

    # The device generators must add up to the total, or a source was missed.
    covered = sum(sum(parts.values()) for parts in devices.values()) ** 0.5
    if abs(covered / total - 1) > 0.01:
        raise OutputError(f"{path.name}: devices add up to {covered:g} V against {total:g} V")
    return total, devices


def shares(total, devices):
    """Return (device, share %, white %, flicker %, gate %) in falling order of share."""
    rows = []
    for device, parts in devices.items():
        power = sum(parts.values())
        rows.append((device, 100 * power / total ** 2,
                     *(100 * parts[name] / total ** 2 for name in ("white", "flicker", "gate"))))
    return sorted(rows, key=lambda row: -row[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilowa_measure.noise_split")
    parser.add_argument("--dir", help="run folder, overrides SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise OutputError("no run folder, set SIGNOFF_DIR or pass --dir")
        total, devices = read_split(Path(folder) / "noise_split.txt")
    except OutputError as error:
        print(f"noise_split: error: {error}", file=sys.stderr)
        return 1

    print(f"noise_split: {len(devices)} devices, {total * 1e3:.1f} mV rms at sl")
    print(f"noise_sl_mv = {total * 1e3:.6g}")
    for device, share, white, flicker, gate in shares(total, devices)[:SHOWN]:
        label = device.replace(".", "_")
        print(f"{label}_pct = {share:.4g}")
        print(f"  white {white:.3g}%, flicker {flicker:.3g}%, gate current {gate:.3g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
