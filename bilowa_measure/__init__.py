"""Bilowa measurement helpers."""

from .bits import (
    chip_margin,
    chip_pwl,
    count_errors,
    decide_bits,
    error_rate,
    manchester_chips,
    power_at_rate,
    read_wave,
    sample_chips,
    toggle_count,
    toggle_rate,
)
from .ngspice import OutputError, read_table, read_values, require
from .noise import rms
from .seeded_noise import noise_samples, write_filesource
from .sensitivity import dbm, sensitivity_w
from .worst import worst

__all__ = [
    "OutputError",
    "chip_margin",
    "chip_pwl",
    "count_errors",
    "dbm",
    "decide_bits",
    "error_rate",
    "manchester_chips",
    "noise_samples",
    "power_at_rate",
    "read_table",
    "read_values",
    "read_wave",
    "require",
    "rms",
    "sample_chips",
    "sensitivity_w",
    "toggle_count",
    "toggle_rate",
    "worst",
    "write_filesource",
]
