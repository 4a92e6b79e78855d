"""Bit errors and toggles."""

import math
from pathlib import Path

import numpy as np

from .ngspice import OutputError, read_table


def _check_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")


def _check_finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")


def _bit_list(name, bits):
    bits = list(bits)
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"{name}[{index}] is {bit!r}, expected 0 or 1")
    return [int(bit) for bit in bits]


def _wave_arrays(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be 1-D and of equal length")
    if len(times) < 2:
        raise OutputError(f"{len(times)} wave points, need at least 2")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise OutputError("non-finite wave data")
    if np.any(np.diff(times) <= 0):
        raise OutputError("wave times are not strictly increasing")
    return times, values


def _check_band(low, high):
    _check_finite("low", low)
    _check_finite("high", high)
    if not low < high:
        raise ValueError(f"low ({low}) must be below high ({high})")


# Stimulus

def manchester_chips(bits):
    """Return the chip levels (1 mark, 0 space) of Manchester-coded bits.

    Bit 1 is a mark then a space, and bit 0 a space then a mark.
    """
    chips = []
    for bit in _bit_list("bits", bits):
        chips += [1, 0] if bit else [0, 1]
    return chips


def chip_pwl(chips, chip_time, level, edge, start=0.0):
    """Return the (time, value) points of a PWL source keyed by chips.

    The value is level during a mark and 0 during a space. Each edge is a
    linear ramp of edge seconds that begins at the chip boundary. The source
    is 0 from time 0 to start and holds the last chip after the end.
    """
    chips = _bit_list("chips", chips)
    if not chips:
        raise ValueError("no chips")
    _check_positive("chip_time", chip_time)
    _check_positive("level", level)
    _check_positive("edge", edge)
    if edge >= chip_time:
        raise ValueError(f"edge ({edge} s) must be shorter than a chip ({chip_time} s)")
    if not (math.isfinite(start) and start >= 0):
        raise ValueError(f"start must be zero or positive, got {start}")

    # Ramp at every change of level
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, chip in enumerate(chips):
        value = float(level) if chip else 0.0
        if value == previous:
            continue
        boundary = start + index * chip_time
        if boundary > 0:
            points.append((boundary, previous))
        points.append((boundary + edge, value))
        previous = value

    # Hold to the end of the last chip
    points.append((start + len(chips) * chip_time, previous))
    return points


# Simulator output

def _ends_with_newline(path):
    try:
        with open(path, "rb") as stream:
            stream.seek(-1, 2)
            return stream.read(1) == b"\n"
    except OSError as error:
        raise OutputError(f"{path}: cannot read ({error.strerror})") from None


def read_wave(path):
    """Return (times, values) arrays from a two-column wrdata file."""
    path = Path(path)
    table = read_table(path, 2)

    # wrdata ends every row with a newline, so a file without one was cut short
    # by the writer and its last row may hold a number with missing digits.
    if not _ends_with_newline(path):
        raise OutputError(f"{path}: last line cut short")

    times = table[:, 0]
    steps = np.diff(times)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise OutputError(f"{path}: time does not increase at row {row}")
    return times, table[:, 1]


def sample_chips(times, values, chip_count, chip_time, start, fraction):
    """Return the wave at start + (k + fraction) * chip_time for each chip k.

    Values between wave points are interpolated linearly.
    """
    times, values = _wave_arrays(times, values)
    if not (isinstance(chip_count, (int, np.integer)) and chip_count >= 1):
        raise ValueError(f"chip_count must be a positive integer, got {chip_count!r}")
    _check_positive("chip_time", chip_time)
    _check_finite("start", start)
    if not 0 <= fraction <= 1:
        raise ValueError(f"fraction must be from 0 to 1, got {fraction}")

    # Place the samples
    points = start + (np.arange(chip_count) + fraction) * chip_time
    slack = 1e-6 * chip_time
    if points[0] < times[0] - slack:
        raise OutputError(f"wave starts at {times[0]:g} s, after the first sample at {points[0]:g} s")
    if points[-1] > times[-1] + slack:
        raise OutputError(f"wave ends at {times[-1]:g} s, before the last sample at {points[-1]:g} s")
    return np.interp(points, times, values)


# Decisions and errors

def decide_bits(chip_levels, threshold):
    """Return the bits decoded from consecutive chip pairs.

    (high, low) is 1, (low, high) is 0, and any other pair is None. A level
    exactly at the threshold is neither high nor low.
    """
    _check_finite("threshold", threshold)
    levels = [float(level) for level in chip_levels]
    if len(levels) % 2:
        raise ValueError(f"{len(levels)} chips, need an even number")

    bits = []
    for first, second in zip(levels[0::2], levels[1::2]):
        if first > threshold > second:
            bits.append(1)
        elif first < threshold < second:
            bits.append(0)
        else:
            bits.append(None)
    return bits


def count_errors(sent, decided):
    """Return the number of decided bits that differ from sent or are None."""
    sent = _bit_list("sent", sent)
    decided = list(decided)
    if len(sent) != len(decided):
        raise ValueError(f"{len(sent)} bits sent but {len(decided)} decided")
    return sum(1 for bit, guess in zip(sent, decided) if guess is None or guess != bit)


def error_rate(errors, bit_count):
    """Return errors / bit_count."""
    if not (isinstance(bit_count, (int, np.integer)) and bit_count >= 1):
        raise ValueError(f"bit_count must be a positive integer, got {bit_count!r}")
    if not (isinstance(errors, (int, np.integer)) and 0 <= errors <= bit_count):
        raise ValueError(f"errors must be an integer from 0 to {bit_count}, got {errors!r}")
    return errors / bit_count


def chip_margin(chip_levels, chips, vdd):
    """Return the least chip level on its correct side, as a fraction of vdd.

    A mark counts level / vdd and a space 1 - level / vdd.
    """
    _check_positive("vdd", vdd)
    chips = np.array(_bit_list("chips", chips))
    levels = np.asarray(chip_levels, dtype=float)
    if levels.ndim != 1 or levels.shape != chips.shape:
        raise ValueError(f"{levels.size} chip levels for {chips.size} chips")
    if not chips.size:
        raise ValueError("no chips")
    fractions = levels / vdd
    return float(np.min(np.where(chips == 1, fractions, 1 - fractions)))


# Toggles on an idle bit

def toggle_count(times, values, low, high):
    """Return the number of transitions of the bit read with hysteresis.

    A rise counts when the value passes above high after it was last below
    low, and a fall the other way round. Settling from inside the band at the
    start is not a transition.
    """
    times, values = _wave_arrays(times, values)
    _check_band(low, high)

    # Keep the samples outside the band
    states = np.where(values > high, 1, np.where(values < low, -1, 0))
    states = states[states != 0]
    return int(np.count_nonzero(np.diff(states)))


def toggle_rate(times, values, low, high):
    """Return toggles per second over the record."""
    count = toggle_count(times, values, low, high)
    return count / (float(times[-1]) - float(times[0]))


# Sensitivity from an error rate sweep

def power_at_rate(powers_dbm, rates, target):
    """Return the input power at which the error rate falls through target.

    The crossing is the last step in power from a rate at or above target to
    one below it. log10(rate) is interpolated linearly in power. Returns None
    when no step crosses.
    """
    powers = np.asarray(powers_dbm, dtype=float)
    rates = np.asarray(rates, dtype=float)

    # Check arguments
    if powers.ndim != 1 or powers.shape != rates.shape:
        raise ValueError("powers and rates must be 1-D and of equal length")
    if len(powers) < 2:
        raise ValueError(f"{len(powers)} sweep points, need at least 2")
    if not np.all(np.isfinite(powers)) or np.any(np.diff(powers) <= 0):
        raise ValueError("powers must be finite and strictly increasing")
    if not np.all(np.isfinite(rates)) or np.any(rates < 0) or np.any(rates > 1):
        raise ValueError("rates must be from 0 to 1")
    if not (math.isfinite(target) and 0 < target <= 1):
        raise ValueError(f"target must be above 0 and at most 1, got {target}")

    # Find the last downward crossing
    falls = np.flatnonzero((rates[:-1] >= target) & (rates[1:] < target))
    if not falls.size:
        return None
    index = int(falls[-1])

    # A zero rate has no logarithm, so the step ends at the zero point. This
    # errs high, and a sweep that counts enough bits avoids it.
    if rates[index + 1] == 0:
        return float(powers[index + 1])
    upper = math.log10(rates[index])
    lower = math.log10(rates[index + 1])
    share = (upper - math.log10(target)) / (upper - lower)
    return float(powers[index] + share * (powers[index + 1] - powers[index]))
