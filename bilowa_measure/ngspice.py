"""ngspice output readers."""

import math
import re
from pathlib import Path

import numpy as np


class OutputError(ValueError):
    """Simulator output is missing, truncated or unparsable."""


# A measured name is one token, so banner lines such as
# "Total analysis time (seconds) = 0.002" are skipped.
_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)")


def _read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise OutputError(f"{path}: file not found") from None
    except OSError as error:
        raise OutputError(f"{path}: cannot read ({error.strerror})") from None


def read_values(path):
    """Return {name: [value, ...]} for every `name = number` line of a log.

    Only the first token after "=" is taken, because .meas prints extra
    fields such as "targ=" or "at=" after the value.
    """
    values = {}
    for line in _read_text(path).splitlines():
        match = _ASSIGNMENT.match(line)
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            continue
        values.setdefault(match.group(1).lower(), []).append(number)
    return values


def read_table(path, columns):
    """Read a wrdata file into an array of shape (rows, columns).

    wrdata must run with wr_vecnames unset, because a header line is
    rejected like any other non-numeric token.
    """
    path = Path(path)
    text = _read_text(path)

    # Parse rows
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise OutputError(
                f"{path}:{number}: {len(tokens)} columns, expected {columns}"
            )
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise OutputError(f"{path}:{number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise OutputError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)

    # Check length
    if not rows:
        raise OutputError(f"{path}: empty file")
    if len(rows) < 2:
        raise OutputError(f"{path}: only {len(rows)} row, need at least 2")
    return np.array(rows, dtype=float)


def require(values, name):
    """Return the last value of name, or raise OutputError."""
    key = name.lower()
    found = values.get(key)
    if not found:
        raise OutputError(f"value {key} not found")
    value = found[-1]
    if not math.isfinite(value):
        raise OutputError(f"value {key} is {value}")
    return value
