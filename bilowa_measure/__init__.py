"""Bilowa measurement helpers."""

from .ngspice import OutputError, read_table, read_values, require
from .noise import rms
from .sensitivity import dbm, sensitivity_w
from .worst import worst

__all__ = [
    "OutputError",
    "dbm",
    "read_table",
    "read_values",
    "require",
    "rms",
    "sensitivity_w",
    "worst",
]
