"""Seeded transient noise."""

import math
from pathlib import Path

import numpy as np


def _check_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")


def _check_density(name, value):
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be zero or positive, got {value}")


def _band_power(low, high, white, flicker):
    return white**2 * (high - low) + flicker**2 * np.log(high / low)


def noise_samples(seed, count, step, white, flicker):
    """Return count samples, step seconds apart, of seeded Gaussian noise.

    The one-sided density is S(f) = white**2 + flicker**2 / f (V^2/Hz), with
    white in V/sqrt(Hz) and flicker the density at 1 Hz in V/sqrt(Hz). Each
    FFT bin carries the integral of S over its own band, clipped to
    1/(count*step) .. 1/(2*step), so the expected variance is that integral
    and the mean is exactly 0.
    """
    if isinstance(seed, bool) or not (isinstance(seed, (int, np.integer)) and seed >= 0):
        raise ValueError(f"seed must be a non-negative integer, got {seed!r}")
    if isinstance(count, bool) or not (isinstance(count, (int, np.integer)) and count >= 2):
        raise ValueError(f"count must be an integer of at least 2, got {count!r}")
    _check_positive("step", step)
    _check_density("white", white)
    _check_density("flicker", flicker)

    # Give each bin its band, leaving DC empty
    resolution = 1 / (count * step)
    nyquist = 1 / (2 * step)
    centres = np.fft.rfftfreq(count, step)
    lows = np.clip(centres - resolution / 2, resolution, nyquist)
    highs = np.clip(centres + resolution / 2, resolution, nyquist)
    power = _band_power(lows, highs, white, flicker)

    # Scale the bins of white noise
    # An ordinary bin shares its power with its mirror, but the Nyquist bin of
    # an even count has no mirror.
    weights = np.full(len(centres), count / 2)
    if count % 2 == 0:
        weights[-1] = count
    white_noise = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(white_noise) * np.sqrt(power * weights)
    return np.fft.irfft(spectrum, n=count)


def write_filesource(path, step, samples, start=0.0):
    """Write samples as "time value" lines for the XSPICE filesource model.

    filesource interpolates linearly between lines and holds the last value.
    Its output before the first line is undefined, so a start after 0 gets an
    extra first line at time 0 that holds the first sample. Note that
    filesource places no breakpoints, so the transient step must not exceed
    step, or the noise is undersampled.
    """
    _check_positive("step", step)
    if not (math.isfinite(start) and start >= 0):
        raise ValueError(f"start must be zero or positive, got {start}")
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not samples.size:
        raise ValueError("samples must be a non-empty 1-D array")
    if not np.all(np.isfinite(samples)):
        raise ValueError("non-finite samples")

    # Time each sample
    times = start + step * np.arange(samples.size)
    if start > 0:
        times = np.concatenate(([0.0], times))
        samples = np.concatenate(([samples[0]], samples))

    # Thirteen digits keep the times of a long record distinct at a short step
    np.savetxt(Path(path), np.column_stack((times, samples)), fmt=["%.12e", "%.9e"])
