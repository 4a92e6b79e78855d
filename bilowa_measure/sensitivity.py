"""Sensitivity from noise."""

import math

# OOK with the threshold midway between levels: a swing of 6.2 sigma puts
# each level 3.1 sigma from it, which is about 1e-3 bit error rate.
SWING_OVER_NOISE = 6.2


def _check_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")


def sensitivity_w(noise_rms_sl, gain_10k, responsivity):
    """Return the input power (W) that gives a 6.2 sigma swing at the slicer."""
    _check_positive("noise_rms_sl", noise_rms_sl)
    _check_positive("gain_10k", gain_10k)
    _check_positive("responsivity", responsivity)
    return SWING_OVER_NOISE * noise_rms_sl / gain_10k / responsivity


def dbm(watts):
    """Convert watts to dBm."""
    _check_positive("watts", watts)
    return 10 * math.log10(watts / 1e-3)
