"""Model fit tests."""

import math

import numpy as np
import pytest

from bilowa_measure import OutputError
from bilowa_model import bench, fit


def bandpass(freq, gain, f_low, f_high):
    s = 1j * freq
    response = gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)
    return 20 * np.log10(abs(response))


# Small signal

def test_band_of_a_known_bandpass():
    freq = np.logspace(1, 8, 561)
    peak, f_low, f_high = fit.band(freq, bandpass(freq, 16.0, 700.0, 500e3))
    assert peak == pytest.approx(20 * math.log10(16.0), abs=0.03)
    assert f_low == pytest.approx(700.0, rel=0.02)
    assert f_high == pytest.approx(500e3, rel=0.02)


def test_band_needs_both_edges():
    freq = np.logspace(1, 3, 50)
    with pytest.raises(OutputError):
        fit.band(freq, bandpass(freq, 16.0, 700.0, 500e3))


# Noise

def test_noise_fit_recovers_white_and_flicker():
    freq = np.logspace(2, 6, 81)
    density = np.sqrt(60e-9**2 + 12e-6**2 / freq)
    white, flicker = fit.noise_fit(freq, density, 1e3, 3e5)
    assert white == pytest.approx(60e-9, rel=0.02)
    assert flicker == pytest.approx(12e-6, rel=0.02)


def test_noise_fit_behind_a_pole():
    freq = np.logspace(2, 6, 81)
    density = np.sqrt((40e-9**2 + 5e-6**2 / freq) / (1 + (freq / 2e5) ** 2))
    white, flicker = fit.noise_fit(freq, density, 100, 1e6, pole=2e5)
    assert white == pytest.approx(40e-9, rel=0.02)
    assert flicker == pytest.approx(5e-6, rel=0.02)


# Servo range and recovery

def test_hold_range_both_sides():
    offsets = np.arange(-0.06, 0.0605, 0.001)
    outputs = np.where(offsets < -0.02, -(offsets + 0.02) * 5, 0.0)
    outputs = np.where(offsets > 0.015, -(offsets - 0.015) * 5, outputs) + 0.0005
    low, high = fit.hold_range(offsets, outputs)
    assert low == pytest.approx(-0.022, abs=0.0015)
    assert high == pytest.approx(0.017, abs=0.0015)
    assert low < 0 < high


def test_hold_range_fails_when_never_lost():
    offsets = np.linspace(-0.01, 0.01, 21)
    with pytest.raises(OutputError):
        fit.hold_range(offsets, np.zeros(21))


def test_slew_fit_inverts_model_recovery():
    for slew in (2e5, 1e6, 5e6):
        measured = fit.model_recovery(0.3, 4e5, slew)
        assert fit.slew_fit(0.3, 4e5, measured) == pytest.approx(slew, rel=1e-4)


def test_slew_fit_caps_a_pole_limited_stage():
    pole_only = math.log(0.3 / fit.RECOVERED) / (2 * math.pi * 4e5)
    assert fit.slew_fit(0.3, 4e5, 0.5 * pole_only) == fit.SLEW_MAX


def test_recovery_time_of_an_exponential():
    times = np.linspace(0, 10e-6, 10001)
    output = np.where(times < 2e-6, -0.2, -0.2 * np.exp(-(times - 2e-6) / 0.5e-6))
    found = fit.recovery_time(times, output, 0.0, 2e-6, 9e-6)
    assert found == pytest.approx(0.5e-6 * math.log(20), rel=0.01)


def test_recovery_time_fails_without_recovery():
    times = np.linspace(0, 10e-6, 101)
    with pytest.raises(OutputError):
        fit.recovery_time(times, np.full(101, -0.2), 0.0, 2e-6, 9e-6)


# Slicer

def test_slicer_trip_in_both_directions():
    inputs = np.arange(-0.015, 0.0151, 0.0001)
    for trip in (-0.0012, 0.0021):
        level = 0.5 * (1 + np.tanh((trip - inputs) / 0.0003))
        found = fit.slicer((inputs, level), 0.024, 0.4e-6, 0.5e-6)
        assert found["offset"] == pytest.approx(trip, abs=5e-5)
        assert found["delay"] == pytest.approx(0.45e-6 / math.log(2), rel=1e-6)


# Missing block output

def test_fit_blocks_fails_on_a_missing_run(tmp_path):
    with pytest.raises(OutputError):
        bench.fit_blocks(tmp_path, 27.0)


def test_bench_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
