"""Model bench: block runs, parameter fits and the chain model."""

import json
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from bilowa_measure import OutputError, dbm, read_table, read_values, require, rms, sensitivity_w

from . import fit
from .spice import ROOT, place, place_osdi, run

F_LOW = 100.0
F_HIGH = 1e6
MARK_W = 1e-7  # -40 dBm, the wake bench's mark


def _environment():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not (folder and header and netlist and vdd and temp):
        raise OutputError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    return Path(folder), Path(header), Path(netlist), float(vdd), float(temp)


def _link(source, folder, name):
    target = folder / name
    if source.resolve() != target.resolve():
        shutil.copyfile(source, target)


BLOCKS = ("cascade", "stages", "detector", "slicer")


def simulate_blocks(folder):
    """Run the block benches in folder."""
    for name in BLOCKS:
        place(f"benches/model/{name}.sp", folder)
        run(f"{name}.sp", folder)


def fit_blocks(folder, temp):
    """Fit the model's parameters to the block runs in folder."""
    # Stages, small signal in cascade and the rest one by one
    ac = read_table(folder / "cascade_ac.txt", 6)
    values = read_values(folder / "stages.log")
    steps = read_table(folder / "steps.txt", 6)
    stages = []
    for k in (1, 2, 3):
        noise = read_table(folder / f"noise{k}.txt", 2)
        sweep = read_table(folder / f"range{k}.txt", 2)
        rest = require(values, f"rest{k}_mv") / 1e3
        stages.append(fit.stage((ac[:, 0], ac[:, 2 * k - 1]), (noise[:, 0], noise[:, 1]),
                                (sweep[:, 0], sweep[:, 1]), (steps[:, 0], steps[:, 2 * k - 1]), rest, temp))
    vref = require(values, "vref_v")

    # Detector
    values = read_values(folder / "detector.log")
    impedance = read_table(folder / "det_ac.txt", 2)
    noise = read_table(folder / "det_noise.txt", 2)
    detector = fit.detector((impedance[:, 0], impedance[:, 1]), (noise[:, 0], noise[:, 1]),
                            require(values, "offset_mv") / 1e3, require(values, "responsivity"))

    # Slicer
    values = read_values(folder / "slicer.log")
    transfer = read_table(folder / "slicer_dc.txt", 2)
    slicer = fit.slicer((transfer[:, 0], transfer[:, 1]), require(values, "threshold_mv") / 1e3,
                        require(values, "rise_delay_us") * 1e-6, require(values, "fall_delay_us") * 1e-6)

    return {"vref": vref, "detector": detector, "stages": stages, "slicer": slicer}


def transistor_gain(folder):
    """Chain gain at 10 kHz of the receiver on transistors, in dB."""
    shutil.copyfile(ROOT / "ip" / "bilowa.sp", folder / "bilowa.sp")
    place("benches/model/chain.sp", folder)
    return require(run("chain.sp", folder), "gain_db")


def write_params(params, supply, path, power=MARK_W):
    """Write the model cards for the chain decks."""
    def card(name, module, values):
        fields = " ".join(f"{key}={value:.6g}" for key, value in values.items())
        return f".model {name} {module} {fields}\n"

    text = f".param vref={params['vref']:.6g} supply={supply:.6g} power={power:.6g}\n"
    text += card("detector_model", "bilowa_detector", params["detector"])
    for k, stage in enumerate(params["stages"], start=1):
        text += card(f"stage{k}_model", "bilowa_stage", stage)
    text += card("slicer_model", "bilowa_slicer", dict(params["slicer"], supply=supply))
    Path(path).write_text(text)


def chain(params, supply, folder):
    """Simulate the chain model: gain, sensitivity estimate and recovery."""
    place_osdi(folder)
    write_params(params, supply, folder / "params.spice")

    # Gain and noise
    place("model/chain_ac.sp", folder)
    values = run("chain_ac.sp", folder)
    gain_db = require(values, "gain_db")
    gain = require(values, "gain_10k")
    noise = read_table(folder / "chain_noise.txt", 2)
    noise_sl = rms(noise[:, 0], noise[:, 1], F_LOW, F_HIGH)
    watts = sensitivity_w(noise_sl, gain, params["detector"]["responsivity"])

    # One mark and space at -40 dBm
    place("model/chain_wake.sp", folder)
    values = run("chain_wake.sp", folder)

    return {
        "gain_db": gain_db,
        "noise_sl_mv": noise_sl * 1e3,
        "sensitivity_dbm": dbm(watts),
        "recovery_us": require(values, "recovery_us"),
        "high_frac": require(values, "high_frac"),
        "low_frac": require(values, "low_frac"),
    }


def main():
    try:
        folder, header, netlist, supply, temp = _environment()
        _link(header, folder, "header.spice")
        _link(netlist, folder, "cells.spice")
        simulate_blocks(folder)
        params = fit_blocks(folder, temp)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        reference = transistor_gain(folder)
        model = chain(params, supply, folder)
    except (OutputError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # Figures
    stage_gain = " ".join(f"{20 * math.log10(stage['gain']):.2f}" for stage in params["stages"])
    print(f"model: stage gains {stage_gain} dB, transistor chain {reference:.2f} dB")
    print(f"gain_error_db = {abs(model['gain_db'] - reference):.4g}")
    print(f"transistor_gain_db = {reference:.5g}")
    for name, value in model.items():
        print(f"{name} = {value:.5g}")
    print("note: sensitivity_dbm is the model's estimate from .noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
