"""Bit error and toggle tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from bilowa_measure import (
    OutputError,
    chip_margin,
    chip_pwl,
    count_errors,
    decide_bits,
    error_rate,
    manchester_chips,
    power_at_rate,
    read_table,
    read_wave,
    sample_chips,
    toggle_count,
    toggle_rate,
    worst,
)

CASES = Path(__file__).resolve().parent / "cases"

# The wake_pattern case is ngspice's wrdata of bits 1 0 1 1 0, keyed by
# chip_pwl at 1.2 V from 0.5 us and filtered by a 0.3 us RC.
PATTERN_BITS = [1, 0, 1, 1, 0]
CHIP = 5e-6
START = 0.5e-6
VDD = 1.2


def pwl_wave(chips, chip_time=CHIP, level=VDD, edge=50e-9, start=START):
    points = np.array(chip_pwl(chips, chip_time, level, edge, start))
    return points[:, 0], points[:, 1]


# Manchester stimulus

def test_manchester_chips():
    assert manchester_chips([1]) == [1, 0]
    assert manchester_chips([0]) == [0, 1]
    assert manchester_chips([1, 0, 0]) == [1, 0, 0, 1, 0, 1]
    assert manchester_chips([]) == []
    with pytest.raises(ValueError):
        manchester_chips([1, 2])
    with pytest.raises(ValueError):
        manchester_chips([None])


def test_chip_pwl_matches_pattern_bench():
    # benches/pattern.sp keys mark, space, space, mark from 0.5 us with 50 ns edges
    points = chip_pwl([1, 0, 0, 1], 5e-6, 3.557e-3, 50e-9, start=0.5e-6)
    expected = [
        (0, 0), (0.5e-6, 0), (0.55e-6, 3.557e-3), (5.5e-6, 3.557e-3), (5.55e-6, 0),
        (15.5e-6, 0), (15.55e-6, 3.557e-3), (20.5e-6, 3.557e-3),
    ]
    assert len(points) == len(expected)
    for point, reference in zip(points, expected):
        assert point == pytest.approx(reference, rel=1e-12, abs=1e-18)


def test_chip_pwl_from_time_zero():
    assert chip_pwl([1, 1], 1.0, 2.0, 0.1) == [(0.0, 0.0), (0.1, 2.0), (2.0, 2.0)]
    assert chip_pwl([0, 1], 1.0, 2.0, 0.1) == [(0.0, 0.0), (1.0, 0.0), (1.1, 2.0), (2.0, 2.0)]
    assert chip_pwl([0], 1.0, 2.0, 0.1, start=3.0) == [(0.0, 0.0), (4.0, 0.0)]


def test_chip_pwl_times_increase():
    chips = manchester_chips(np.random.default_rng(3).integers(0, 2, 200))
    times = np.array([time for time, _ in chip_pwl(chips, 50e-6, 1e-3, 1e-6, start=2e-6)])
    assert np.all(np.diff(times) > 0)


def test_chip_pwl_rejects_bad_arguments():
    for arguments in [
        ([], 5e-6, 1.0, 50e-9),
        ([1, 3], 5e-6, 1.0, 50e-9),
        ([1, 0], 0.0, 1.0, 50e-9),
        ([1, 0], 5e-6, -1.0, 50e-9),
        ([1, 0], 5e-6, 1.0, 0.0),
        ([1, 0], 5e-6, 1.0, 5e-6),
        ([1, 0], 5e-6, math.nan, 50e-9),
    ]:
        with pytest.raises(ValueError):
            chip_pwl(*arguments)
    with pytest.raises(ValueError):
        chip_pwl([1, 0], 5e-6, 1.0, 50e-9, start=-1e-6)


# Reading the wake bit

def test_read_wave_on_ngspice_output():
    times, values = read_wave(CASES / "wake_pattern" / "wake.txt")
    assert len(times) == len(values) == 506
    assert times[0] == 0.0
    assert times[-1] == pytest.approx(50.5e-6, rel=1e-9)
    assert values.max() <= VDD + 1e-6


def test_read_wave_rejects_missing_and_empty(tmp_path):
    with pytest.raises(OutputError, match="not found"):
        read_wave(CASES / "wake_pattern" / "absent.txt")
    empty = tmp_path / "wake.txt"
    empty.write_text("")
    with pytest.raises(OutputError, match="empty"):
        read_wave(empty)


def test_read_wave_rejects_cut_last_line():
    # The cut row still parses, which is why the missing newline must be caught
    path = CASES / "wake_cut" / "wake.txt"
    assert read_table(path, 2)[-1, 1] == 1.19999
    with pytest.raises(OutputError, match="cut short"):
        read_wave(path)


def test_read_wave_rejects_garbled_rows(tmp_path):
    with pytest.raises(OutputError, match="does not increase at row 202"):
        read_wave(CASES / "wake_disorder" / "wake.txt")

    repeated = tmp_path / "repeated.txt"
    repeated.write_text(" 0.0e+00  0.0e+00 \n 1.0e-07  1.0e+00 \n 1.0e-07  1.0e+00 \n")
    with pytest.raises(OutputError, match="does not increase"):
        read_wave(repeated)

    header = tmp_path / "header.txt"
    header.write_text("time v(wake)\n 0.0e+00  0.0e+00 \n 1.0e-07  1.0e+00 \n")
    with pytest.raises(OutputError, match="non-numeric"):
        read_wave(header)

    three = tmp_path / "three.txt"
    three.write_text(" 0.0e+00  0.0e+00  0.0e+00 \n 1.0e-07  1.0e+00  1.0e+00 \n")
    with pytest.raises(OutputError, match="columns"):
        read_wave(three)


# Sampling and decisions

def test_sample_chips_interpolates():
    times = np.array([0.0, 10.0])
    values = np.array([0.0, 5.0])
    levels = sample_chips(times, values, 4, 2.0, 1.0, 0.5)
    assert levels == pytest.approx([1.0, 2.0, 3.0, 4.0])


def test_sample_chips_fails_on_short_wave():
    times, values = read_wave(CASES / "wake_pattern" / "wake.txt")
    sample_chips(times, values, 10, CHIP, START, 1.0)
    with pytest.raises(OutputError, match="ends"):
        sample_chips(times, values, 11, CHIP, START, 0.5)
    with pytest.raises(OutputError, match="starts"):
        sample_chips(times[10:], values[10:], 10, CHIP, START, 0.05)


def test_sample_chips_rejects_bad_arguments():
    times = np.array([0.0, 1.0, 2.0])
    values = np.zeros(3)
    for arguments in [(0, 0.5, 0.0, 0.5), (2, 0.5, 0.0, 1.5), (2, -0.5, 0.0, 0.5), (2.0, 0.5, 0.0, 0.5)]:
        with pytest.raises(ValueError):
            sample_chips(times, values, *arguments)
    with pytest.raises(OutputError, match="increasing"):
        sample_chips([0.0, 2.0, 1.0], values, 1, 0.5, 0.0, 0.5)


def test_pattern_case_decodes_without_errors():
    times, values = read_wave(CASES / "wake_pattern" / "wake.txt")
    chips = manchester_chips(PATTERN_BITS)
    levels = sample_chips(times, values, len(chips), CHIP, START, 0.9)
    decided = decide_bits(levels, VDD / 2)
    assert decided == PATTERN_BITS
    assert count_errors(PATTERN_BITS, decided) == 0

    # Each chip is 4.5 us into its 0.3 us settling, so every level is within 1e-6 of its rail
    assert chip_margin(levels, chips, VDD) == pytest.approx(1.0, abs=1e-6)


def test_pattern_case_sampled_early_loses_margin():
    # A tenth of a chip in, the RC has settled for 0.475 us from the middle of its edge
    times, values = read_wave(CASES / "wake_pattern" / "wake.txt")
    chips = manchester_chips(PATTERN_BITS)
    levels = sample_chips(times, values, len(chips), CHIP, START, 0.1)
    expected = 1 - math.exp(-0.475e-6 / 0.3e-6)
    assert chip_margin(levels, chips, VDD) == pytest.approx(expected, abs=2e-3)


def test_swapped_chip_order_reads_one_as_zero():
    sent = [1, 1, 0]
    chips = manchester_chips(sent)
    chips[0], chips[1] = chips[1], chips[0]
    times, values = pwl_wave(chips)
    levels = sample_chips(times, values, len(chips), CHIP, START, 0.5)
    decided = decide_bits(levels, VDD / 2)
    assert decided == [0, 1, 0]
    assert count_errors(sent, decided) == 1


def test_decide_bits_pairs():
    assert decide_bits([1.2, 0.0, 0.0, 1.2], 0.6) == [1, 0]
    assert decide_bits([1.2, 1.2, 0.0, 0.0], 0.6) == [None, None]
    assert decide_bits([0.6, 0.0, 0.0, 0.6], 0.6) == [None, None]
    assert decide_bits([], 0.6) == []
    with pytest.raises(ValueError, match="even"):
        decide_bits([1.2, 0.0, 1.2], 0.6)
    with pytest.raises(ValueError):
        decide_bits([1.2, 0.0], math.nan)


def test_count_errors():
    assert count_errors([1, 0, 1, 1], [1, 0, 1, 1]) == 0
    assert count_errors([1, 0, 1, 1], [0, 0, None, 1]) == 2
    assert count_errors([], []) == 0
    with pytest.raises(ValueError, match="decided"):
        count_errors([1, 0, 1], [1, 0])
    with pytest.raises(ValueError):
        count_errors([1, 5], [1, 0])


def test_planted_errors_give_exact_rate():
    # 1000 bits with 4 swapped chip pairs and 3 pairs stuck at mark
    sent = [int(bit) for bit in np.random.default_rng(7).integers(0, 2, 1000)]
    chips = manchester_chips(sent)
    for bit in (3, 250, 251, 999):
        chips[2 * bit], chips[2 * bit + 1] = chips[2 * bit + 1], chips[2 * bit]
    for bit in (0, 500, 777):
        chips[2 * bit] = chips[2 * bit + 1] = 1

    times, values = pwl_wave(chips)
    levels = sample_chips(times, values, len(chips), CHIP, START, 0.9)
    decided = decide_bits(levels, VDD / 2)
    assert decided.count(None) == 3
    errors = count_errors(sent, decided)
    assert errors == 7
    assert error_rate(errors, len(sent)) == 7e-3


def test_error_rate():
    assert error_rate(0, 10) == 0.0
    assert error_rate(10, 10) == 1.0
    assert error_rate(1, 3) == pytest.approx(1 / 3)
    for arguments in [(1, 0), (-1, 10), (11, 10), (1.5, 10), (1, 10.0)]:
        with pytest.raises(ValueError):
            error_rate(*arguments)


@pytest.mark.parametrize("rates", [[3e-3, 8e-3], [8e-3, 3e-3]])
def test_worst_picks_larger_error_rate(rates):
    errors = [round(rate * 1000) for rate in rates]
    measured = [error_rate(count, 1000) for count in errors]
    index, value = worst(measured, "max")
    assert value == 8e-3
    assert measured[index] == 8e-3


def test_chip_margin():
    assert chip_margin([1.2, 0.0, 0.0, 1.2], [1, 0, 0, 1], 1.2) == pytest.approx(1.0)
    assert chip_margin([1.08, 0.3, 0.06, 1.2], [1, 0, 0, 1], 1.2) == pytest.approx(0.75)
    assert chip_margin([0.3, 1.2], [1, 0], 1.2) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        chip_margin([1.2, 0.0], [1, 0, 1], 1.2)
    with pytest.raises(ValueError):
        chip_margin([1.2], [1], 0.0)
    with pytest.raises(ValueError):
        chip_margin([], [], 1.2)


# Toggles on an idle bit

def test_toggle_count_ignores_glitches_inside_band():
    # Band 0.36 to 0.84 V on a 1.2 V bit. The 0.6 and 0.75 V glitches stay inside it.
    values = [0.0, 0.1, 1.2, 1.2, 0.6, 1.1, 0.0, 0.75, 0.2, 1.2, 1.2]
    times = np.arange(len(values)) * 1e-6
    assert toggle_count(times, values, 0.36, 0.84) == 3
    assert toggle_rate(times, values, 0.36, 0.84) == pytest.approx(3 / 10e-6)

    # Without hysteresis the 0.75 V glitch would count twice
    assert toggle_count(times, values, 0.59, 0.61) == 5


def test_toggle_count_settling_is_not_a_toggle():
    times = np.arange(4) * 1e-6
    assert toggle_count(times, [0.6, 0.9, 1.2, 1.2], 0.36, 0.84) == 0
    assert toggle_count(times, [0.6, 0.5, 0.4, 0.5], 0.36, 0.84) == 0
    assert toggle_count(times, [0.0, 0.3, 0.6, 0.9], 0.36, 0.84) == 1


def test_toggle_count_rejects_bad_input():
    times = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        toggle_count(times, [0.0, 1.0, 0.0], 0.8, 0.4)
    with pytest.raises(ValueError):
        toggle_count(times, [0.0, 1.0], 0.4, 0.8)
    with pytest.raises(OutputError, match="increasing"):
        toggle_rate([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.4, 0.8)


# Power at a target error rate

POWERS = [-60.0, -58.0, -56.0, -54.0, -52.0]
CURVE = [1e-1, 1e-2, 1e-3, 1e-4, 1e-5]


def test_power_at_rate_on_known_curve():
    # log10(rate) = -1 - (power + 60) / 2
    assert power_at_rate(POWERS, CURVE, 1e-3) == pytest.approx(-56.0)
    expected = -60.0 - 2 * (math.log10(3e-3) + 1)
    assert power_at_rate(POWERS, CURVE, 3e-3) == pytest.approx(expected, rel=1e-12)
    assert power_at_rate(POWERS, CURVE, 1e-1) == pytest.approx(-60.0)


def test_power_at_rate_takes_last_fall():
    rates = [1e-1, 1e-4, 5e-2, 1e-5, 0.0]
    assert power_at_rate(POWERS, rates, 1e-3) == pytest.approx(-56.0 + 2 * (math.log10(5e-2) + 3) / (math.log10(5e-2) + 5))

    # An overload rise at the top leaves the fall below it in place
    assert power_at_rate(POWERS, [0.5, 0.1, 1e-4, 1e-4, 0.2], 1e-3) == pytest.approx(-58.0 + 4 / 3)


def test_power_at_rate_onto_zero():
    assert power_at_rate(POWERS, [0.3, 0.1, 1e-2, 0.0, 0.0], 1e-3) == -54.0


def test_power_at_rate_without_crossing():
    assert power_at_rate(POWERS, [0.5, 0.4, 0.3, 0.2, 0.1], 1e-3) is None
    assert power_at_rate(POWERS, [1e-4, 1e-5, 0.0, 0.0, 0.0], 1e-3) is None


def test_power_at_rate_rejects_bad_inputs():
    with pytest.raises(ValueError, match="increasing"):
        power_at_rate([-60.0, -56.0, -58.0], [0.1, 1e-3, 1e-2], 1e-3)
    with pytest.raises(ValueError, match="increasing"):
        power_at_rate([-60.0, -60.0], [0.1, 1e-4], 1e-3)
    with pytest.raises(ValueError, match="equal length"):
        power_at_rate(POWERS, CURVE[:-1], 1e-3)
    with pytest.raises(ValueError):
        power_at_rate(POWERS, [0.1, -1e-3, 0.0, 0.0, 0.0], 1e-3)
    with pytest.raises(ValueError):
        power_at_rate(POWERS, CURVE, 0.0)
