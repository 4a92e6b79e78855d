"""Raw wake bit edge tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bilowa_measure import OutputError
from bilowa_measure.edges import crossings, mark_delays, summary

ROOT = Path(__file__).resolve().parent.parent
CHIP = 50e-6


def square(edges, stop, step=10e-9, high=1.0):
    """A wave that steps between 0 and high at each edge time, one sample wide."""
    times = np.arange(0.0, stop, step)
    values = np.zeros_like(times)
    for rise, fall in edges:
        values[(times >= rise) & (times < fall)] = high
    return times, values


def packet(rise, fall_single, fall_double):
    """Key and raw bit of marks of one, two and one chips, with the given raw bit delays."""
    marks = [(100e-6, 150e-6), (250e-6, 350e-6), (400e-6, 450e-6)]
    key = square(marks, 600e-6)
    delays = [fall_single, fall_double, fall_single]
    raw = [(start + rise, end + delay) for (start, end), delay in zip(marks, delays)]
    return key, square(raw, 600e-6, high=1.2)


def test_crossings_interpolate():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    rises, falls = crossings(times, values, 0.25)
    assert rises == pytest.approx([0.25])
    assert falls == pytest.approx([2.75])


def test_known_delays():
    (key_t, key), (raw_t, raw) = packet(700e-9, 650e-9, 550e-9)
    marks = mark_delays(key_t, key, raw_t, raw, 0.6, CHIP)
    assert [chips for chips, _, _ in marks] == [1, 2, 1]
    for _, rise, _ in marks:
        assert rise == pytest.approx(700e-9, abs=20e-9)
    figures = summary(marks)
    assert figures["single_fall_min_ns"] == pytest.approx(650, abs=20)
    assert figures["double_fall_min_ns"] == pytest.approx(550, abs=20)
    assert figures["single_excess_min_ns"] == pytest.approx(-50, abs=20)


def test_fall_before_mark_end():
    (key_t, key), (raw_t, raw) = packet(200e-9, -300e-9, -300e-9)
    figures = summary(mark_delays(key_t, key, raw_t, raw, 0.6, CHIP))
    assert figures["single_fall_max_ns"] == pytest.approx(-300, abs=20)
    assert figures["double_excess_max_ns"] == pytest.approx(-500, abs=20)


def test_missing_rise_fails():
    (key_t, key), _ = packet(700e-9, 650e-9, 550e-9)
    raw_t, raw = square([(250.7e-6, 350.6e-6)], 600e-6)
    with pytest.raises(OutputError, match="mark 0"):
        mark_delays(key_t, key, raw_t, raw, 0.5, CHIP)


def test_missing_file_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_VDD="1.2")
    environment.pop("SIGNOFF_DIR", None)
    done = subprocess.run(
        [sys.executable, "-m", "bilowa_measure.edges", "--dir", str(tmp_path)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert done.returncode != 0
    assert "file not found" in done.stderr
