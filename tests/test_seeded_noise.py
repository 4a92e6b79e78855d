"""Seeded noise tests."""

import math

import numpy as np
import pytest

from bilowa_measure import noise_samples, read_table, write_filesource

STEP = 50e-9
WHITE = 50e-9
FLICKER = 5e-6


def band_integral(low, high, white, flicker):
    return white**2 * (high - low) + flicker**2 * math.log(high / low)


def record_integral(count, step, white, flicker):
    return band_integral(1 / (count * step), 1 / (2 * step), white, flicker)


def mean_variance(seeds, count, white, flicker):
    return np.mean([np.var(noise_samples(seed, count, STEP, white, flicker)) for seed in seeds])


# Variance against the density

def test_white_variance_matches_integral():
    count = 2**16
    expected = record_integral(count, STEP, WHITE, 0.0)
    for seed in range(4):
        assert np.var(noise_samples(seed, count, STEP, WHITE, 0.0)) == pytest.approx(expected, rel=0.03)


def test_flicker_variance_matches_integral():
    # A single record of 1/f noise spreads by about 11 %, set by its lowest bins
    count = 2**14
    expected = record_integral(count, STEP, 0.0, FLICKER)
    assert mean_variance(range(64), count, 0.0, FLICKER) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("count", [2**14, 2**14 + 1])
def test_mixed_variance_matches_integral(count):
    flicker = 10 * FLICKER
    expected = record_integral(count, STEP, WHITE, flicker)
    assert mean_variance(range(16), count, WHITE, flicker) == pytest.approx(expected, rel=0.04)


def test_band_powers_follow_density():
    # Bins 8 to 15 and 2000 to 2999, each bin half a resolution either side of its centre
    count = 2**14
    flicker = 10 * FLICKER
    resolution = 1 / (count * STEP)
    spectra = [
        2 * np.abs(np.fft.rfft(noise_samples(seed, count, STEP, WHITE, flicker))) ** 2 / count**2
        for seed in range(32)
    ]
    power = np.mean(spectra, axis=0)
    for first, last in [(8, 15), (2000, 2999)]:
        expected = band_integral((first - 0.5) * resolution, (last + 0.5) * resolution, WHITE, flicker)
        assert power[first:last + 1].sum() == pytest.approx(expected, rel=0.1)


def test_samples_are_gaussian_with_zero_mean():
    samples = noise_samples(5, 2**16, STEP, WHITE, FLICKER)
    assert abs(np.mean(samples)) < 1e-12 * np.std(samples)
    kurtosis = np.mean(samples**4) / np.var(samples) ** 2
    assert kurtosis == pytest.approx(3.0, abs=0.1)


# Seeds

def test_same_seed_repeats():
    first = noise_samples(42, 4096, STEP, WHITE, FLICKER)
    again = noise_samples(42, 4096, STEP, WHITE, FLICKER)
    other = noise_samples(43, 4096, STEP, WHITE, FLICKER)
    assert len(first) == 4096
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_seed_sets_shape_and_density_sets_scale():
    single = noise_samples(7, 4096, STEP, WHITE, 0.0)
    double = noise_samples(7, 4096, STEP, 2 * WHITE, 0.0)
    assert double == pytest.approx(2 * single, rel=1e-9, abs=1e-18)


def test_noise_samples_rejects_bad_arguments():
    for arguments in [
        (-1, 1024, STEP, WHITE, FLICKER),
        (None, 1024, STEP, WHITE, FLICKER),
        (1.5, 1024, STEP, WHITE, FLICKER),
        (1, 1, STEP, WHITE, FLICKER),
        (1, 1024.0, STEP, WHITE, FLICKER),
        (1, 1024, 0.0, WHITE, FLICKER),
        (1, 1024, STEP, -WHITE, FLICKER),
        (1, 1024, STEP, WHITE, math.nan),
    ]:
        with pytest.raises(ValueError):
            noise_samples(*arguments)


# filesource output

def test_write_filesource_round_trip(tmp_path):
    path = tmp_path / "noise.txt"
    samples = noise_samples(3, 1000, STEP, WHITE, FLICKER)
    write_filesource(path, STEP, samples)

    lines = path.read_text().splitlines()
    assert len(lines) == 1000
    assert all(len(line.split()) == 2 for line in lines)
    table = read_table(path, 2)
    assert table[0, 0] == 0.0
    assert table[:, 0] == pytest.approx(STEP * np.arange(1000), rel=1e-11, abs=1e-20)
    assert table[:, 1] == pytest.approx(samples, rel=1e-9, abs=1e-20)


def test_write_filesource_holds_first_sample_before_start(tmp_path):
    path = tmp_path / "noise.txt"
    write_filesource(path, 1e-6, [0.25, -0.5, 0.75], start=2e-6)
    table = read_table(path, 2)
    assert table.tolist() == [[0.0, 0.25], [2e-6, 0.25], [3e-6, -0.5], [4e-6, 0.75]]


def test_write_filesource_keeps_short_steps_on_long_records(tmp_path):
    # 1 ns steps 50 ms into the transient
    path = tmp_path / "noise.txt"
    write_filesource(path, 1e-9, np.zeros(1000), start=50e-3)
    steps = np.diff(read_table(path, 2)[1:, 0])
    assert steps == pytest.approx(np.full(999, 1e-9), rel=1e-4)


def test_write_filesource_rejects_bad_arguments(tmp_path):
    path = tmp_path / "noise.txt"
    for arguments in [(0.0, [1.0]), (-1e-9, [1.0]), (1e-9, []), (1e-9, [1.0, math.nan]), (1e-9, [[1.0, 2.0]])]:
        with pytest.raises(ValueError):
            write_filesource(path, *arguments)
    with pytest.raises(ValueError):
        write_filesource(path, 1e-9, [1.0], start=-1e-6)
    assert not path.exists()
