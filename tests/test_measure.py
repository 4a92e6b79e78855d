"""Measurement package tests."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bilowa_measure import (
    OutputError,
    dbm,
    read_table,
    read_values,
    require,
    rms,
    sensitivity_w,
    worst,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

FLAT_RMS = 1e-6 * math.sqrt(1e6 - 100)
FLAT_DBM = 10 * math.log10(6.2 * FLAT_RMS / 2000 / 35e3 / 1e-3)


def run_sens(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run(
        [sys.executable, "-m", "bilowa_measure.sens", "--dir", str(folder)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def printed_values(stdout):
    values = {}
    for line in stdout.splitlines():
        name, separator, number = line.partition(" = ")
        if separator:
            values[name] = float(number)
    return values


# Sensitivity from a flat density

def test_flat_density_sensitivity():
    table = read_table(CASES / "flat" / "noise.txt", 2)
    noise = rms(table[:, 0], table[:, 1], 100, 1e6)
    assert noise == pytest.approx(FLAT_RMS, rel=1e-6)

    watts = sensitivity_w(noise, 2000, 35e3)
    assert dbm(watts) == pytest.approx(FLAT_DBM, abs=0.1)
    assert FLAT_DBM == pytest.approx(-70.53, abs=0.01)


def test_dbm_reference_points():
    assert dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert dbm(1e-9) == pytest.approx(-60.0, abs=1e-9)


def test_sensitivity_rejects_bad_inputs():
    for arguments in [(0, 2000, 35e3), (1e-3, -1, 35e3), (1e-3, 2000, math.nan), (1e-3, math.inf, 35e3)]:
        with pytest.raises(ValueError):
            sensitivity_w(*arguments)
    for watts in [0, -1e-9, math.nan]:
        with pytest.raises(ValueError):
            dbm(watts)


def test_sens_module_end_to_end():
    result = run_sens(CASES / "flat")
    assert result.returncode == 0, result.stderr
    values = printed_values(result.stdout)
    assert values["sensitivity_dbm"] == pytest.approx(FLAT_DBM, abs=0.1)
    assert values["noise_sl_mv"] == pytest.approx(FLAT_RMS * 1e3, rel=1e-5)
    assert values["noise_det_uv"] == pytest.approx(FLAT_RMS / 2000 * 1e6, rel=1e-5)
    assert values["x_over_noise"] == pytest.approx(5.0 / (FLAT_RMS * 1e3), rel=1e-5)
    assert "note: sensitivity_dbm is an estimate from .noise" in result.stdout


def test_sens_module_reads_signoff_dir():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "flat"))
    result = subprocess.run(
        [sys.executable, "-m", "bilowa_measure.sens"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr
    assert printed_values(result.stdout)["sensitivity_dbm"] == pytest.approx(FLAT_DBM, abs=0.1)


# Noise integration

def test_one_over_f_density_matches_closed_form():
    # Power density K/f integrates to K ln(f_high / f_low)
    k = 4e-10
    freq = np.logspace(1, 7, 601)
    density = np.sqrt(k / freq)
    expected = math.sqrt(k * math.log(1e6 / 100))
    assert rms(freq, density, 100, 1e6) == pytest.approx(expected, rel=1e-3)


def test_band_edges_between_points_are_interpolated():
    # Use a coarse grid so that both edges fall between points
    k = 4e-10
    freq = np.array([10.0, 1e3, 1e5, 1e7])
    density = np.sqrt(k / freq)
    edges = np.array([300.0, 3e5])
    expected_points = np.concatenate(([300.0], [1e3, 1e5], [3e5]))
    expected = math.sqrt(np.trapezoid(k / expected_points, expected_points))
    assert rms(freq, density, *edges) == pytest.approx(expected, rel=1e-9)


def test_rms_scales_with_density_not_its_square():
    freq = np.array([100.0, 1e6])
    assert rms(freq, [2e-6, 2e-6], 100, 1e6) == pytest.approx(2 * FLAT_RMS, rel=1e-9)


def test_rms_rejects_short_coverage_and_disorder():
    freq = np.array([100.0, 1e3, 1e4, 2e4])
    density = np.full(4, 1e-6)
    with pytest.raises(OutputError, match="below"):
        rms(freq, density, 100, 1e6)
    with pytest.raises(OutputError, match="above"):
        rms(freq, density, 10, 2e4)
    with pytest.raises(OutputError, match="increasing"):
        rms([100.0, 1e4, 1e3, 1e6], np.full(4, 1e-6), 100, 1e6)
    with pytest.raises(OutputError, match="increasing"):
        rms([100.0, 1e3, 1e3, 1e6], np.full(4, 1e-6), 100, 1e6)


def test_rms_accepts_edges_within_tolerance():
    freq = np.array([100.00001, 1e6 * (1 - 1e-7)])
    assert rms(freq, [1e-6, 1e-6], 100, 1e6) == pytest.approx(FLAT_RMS, rel=1e-6)


# Worst sample

@pytest.mark.parametrize(
    "values, sense, expected",
    [
        ([3, 7], "max", (1, 7)),
        ([7, 3], "max", (0, 7)),
        ([3, 7], "min", (0, 3)),
        ([7, 3], "min", (1, 3)),
        ([-2.0, -5.0, 1.5], "min", (1, -5.0)),
        ([-2.0, -5.0, 1.5], "max", (2, 1.5)),
    ],
)
def test_worst_pick(values, sense, expected):
    assert worst(values, sense) == expected


def test_worst_rejects_empty_nan_and_bad_sense():
    with pytest.raises(ValueError):
        worst([], "max")
    with pytest.raises(ValueError):
        worst([1.0, math.nan, 3.0], "min")
    with pytest.raises(ValueError):
        worst([1.0, 2.0], "largest")


# Broken run folders

@pytest.mark.parametrize(
    "case, message",
    [
        ("no_noise", "not found"),
        ("truncated", "below"),
        ("cut_number", "non-numeric"),
        ("one_column", "columns"),
        ("no_gain", "gain_10k"),
    ],
)
def test_sens_module_fails_on_broken_folder(case, message):
    result = run_sens(CASES / case)
    assert result.returncode != 0
    assert "sensitivity_dbm" not in result.stdout
    error_lines = result.stderr.strip().splitlines()
    assert len(error_lines) == 1
    assert message in error_lines[0]


def test_sens_module_fails_without_folder():
    result = run_sens(CASES / "does_not_exist")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_library_fails_on_broken_noise_files():
    with pytest.raises(OutputError, match="not found"):
        read_table(CASES / "no_noise" / "noise.txt", 2)
    with pytest.raises(OutputError, match="non-numeric"):
        read_table(CASES / "cut_number" / "noise.txt", 2)
    with pytest.raises(OutputError, match="columns"):
        read_table(CASES / "one_column" / "noise.txt", 2)

    table = read_table(CASES / "truncated" / "noise.txt", 2)
    assert table[-1, 0] == 2e4
    with pytest.raises(OutputError):
        rms(table[:, 0], table[:, 1], 100, 1e6)


def test_library_fails_on_missing_gain():
    values = read_values(CASES / "no_gain" / "run.log")
    assert require(values, "resp_v_per_w") == 35e3
    with pytest.raises(OutputError, match="gain_10k"):
        require(values, "gain_10k")


def test_read_table_rejects_empty_short_and_nan(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(OutputError, match="empty"):
        read_table(empty, 2)

    single = tmp_path / "single.txt"
    single.write_text(" 1.00000000e+02  1.00000000e-06 \n")
    with pytest.raises(OutputError, match="at least 2"):
        read_table(single, 2)

    bad = tmp_path / "nan.txt"
    bad.write_text(" 1.0e+02  nan \n 1.0e+06  1.0e-06 \n")
    with pytest.raises(OutputError, match="non-finite"):
        read_table(bad, 2)


def test_read_table_several_vectors(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 1.0e+02  1.0e-06  1.0e+02  2.0e-06 \n 1.0e+03  3.0e-06  1.0e+03  4.0e-06 \n")
    table = read_table(path, 4)
    assert table.shape == (2, 4)
    assert table[1, 3] == 4e-6
    with pytest.raises(OutputError, match="columns"):
        read_table(path, 2)


# Log parsing

def test_read_values_on_ngspice_log():
    values = read_values(CASES / "ngspice_excerpt.log")
    assert values["tdelay"] == [7.354337e-10]
    assert values["vmax"] == [9.957562e-01]
    assert values["onoise_total"] == [1.910335e-06, 2.120000e-06]
    assert values["x_mv"] == [12.5]
    assert "never" not in values
    assert "label" not in values
    assert not any(" " in name for name in values)

    assert require(values, "onoise_total") == 2.12e-06
    assert require(values, "X_MV") == 12.5
    with pytest.raises(OutputError):
        require(values, "never")


def test_require_rejects_nan(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("gain_10k = nan\nresp_v_per_w            =  3.500000e+04\n")
    values = read_values(path)
    assert require(values, "resp_v_per_w") == 35e3
    with pytest.raises(OutputError, match="nan"):
        require(values, "gain_10k")


def test_read_values_missing_log():
    with pytest.raises(OutputError, match="not found"):
        read_values(CASES / "no_noise" / "absent.log")
