"""Integrated noise."""

import math

import numpy as np

from .ngspice import OutputError

_EDGE_TOLERANCE = 1e-6


def _density_at(freq, density, point):
    index = int(np.searchsorted(freq, point))
    if index < len(freq) and freq[index] == point:
        return density[index]

    # Interpolate log-log, linear next to a zero
    f0, f1 = freq[index - 1], freq[index]
    d0, d1 = density[index - 1], density[index]
    if d0 > 0 and d1 > 0:
        slope = math.log(d1 / d0) / math.log(f1 / f0)
        return d0 * (point / f0) ** slope
    return d0 + (d1 - d0) * (point - f0) / (f1 - f0)


def rms(freq, density, f_low, f_high):
    """Return the rms voltage of a noise density (V/sqrt(Hz)) over [f_low, f_high]."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)

    # Check arguments
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise ValueError(f"bad band {f_low} Hz to {f_high} Hz")
    if freq.ndim != 1 or freq.shape != density.shape:
        raise OutputError("frequency and density must be 1-D and of equal length")
    if len(freq) < 2:
        raise OutputError(f"{len(freq)} noise points, need at least 2")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise OutputError("non-finite noise data")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise OutputError("frequencies are not positive and strictly increasing")
    if np.any(density < 0):
        raise OutputError("negative noise density")

    # Check coverage of the band
    if freq[0] > f_low * (1 + _EDGE_TOLERANCE):
        raise OutputError(f"noise data start at {freq[0]:g} Hz, above {f_low:g} Hz")
    if freq[-1] < f_high * (1 - _EDGE_TOLERANCE):
        raise OutputError(f"noise data stop at {freq[-1]:g} Hz, below {f_high:g} Hz")

    # Clip to the band
    low = max(f_low, freq[0])
    high = min(f_high, freq[-1])
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(
        ([_density_at(freq, density, low)], density[inside], [_density_at(freq, density, high)])
    )

    # Integrate power
    return math.sqrt(np.trapezoid(values**2, points))
