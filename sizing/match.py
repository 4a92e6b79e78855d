#!/usr/bin/env python3
# Bilowa input match sizing

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import fsolve, minimize

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
MODELS = NGSPICE / "models"

FREQ = 2.4e9
OMEGA = 2 * np.pi * FREQ
Z0 = 50.0
COIL_Q = 15.0
GAIN_TARGET = 7.0
C_PAD = 60e-15
C_WIRE_RF = 20e-15
C_BLOCK = 5e-12
C_BLOCK_PLATE = 33e-15
CMIM_DENSITY = 1.5e-3  # F/m^2
CMIM_R = 55e-3

# name, MOS corner, cap corner (scale on cap_cmim), vdd, temperature
CORNERS = [
    ("typ", "tt", "typ", 1.0, 1.2, 27),
    ("slow", "ss", "wcs", 1.1, 1.08, 0),
    ("fast", "ff", "bcs", 0.9, 1.32, 70),
]

# The core's other bias lines only set the chain's operating point, which the RF input does not see.
DETECTOR = ("Xd rf det vbd vdd vss detector", "g")
CORE = ("Xd rf det a1 a2 sl vbd vref vbl vblf vbt vcl vdd vss core\n"
        "Vref vref vss 0.3\nVbl vdd vbl 0.45\nVblf vdd vblf 0.45\nVbt vdd vbt 0.45\nVcl vcl vss 0.7", "xdet_g")

DECK = """detector input admittance
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_{cap}
.param vdd={vdd}
.temp {temp}
.include {detector}
{instance}
XMb vbd vbd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
Ib vbd vss 1u
Rb vbd vss 100meg
Vdd vdd vss {{vdd}}
Vss vss 0 0
Vt rf 0 dc 0 ac 1
.control
ac lin 1 {freq} {freq}
let y = -i(vt)
let t = v(xd.{gate})
print real(y) imag(y) real(t) imag(t)
.endc
.end
"""


def detector_admittance(workdir, netlist, mos, cap, vdd, temp):
    instance, gate = CORE if netlist.name.startswith("core") else DETECTOR
    deck = DECK.format(models=MODELS, mos=mos, cap=cap, vdd=vdd, temp=temp,
                       detector=netlist, instance=instance, gate=gate, freq=FREQ)
    path = workdir / f"yin_{mos}_{cap}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                         capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+\(\w\))\s*=\s*(\S+)", run.stdout, re.M))
    if run.returncode or len(values) != 4:
        sys.exit(f"ngspice failed on {path}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    admittance = float(values["real(y)"]) + 1j * float(values["imag(y)"])
    gate = float(values["real(t)"]) + 1j * float(values["imag(t)"])
    return admittance, gate


def coil(inductance):
    return inductance * OMEGA / COIL_Q + 1j * OMEGA * inductance


def cmim(capacitance):
    return CMIM_R + 1 / (1j * OMEGA * capacitance)


def network(l_series, l_shunt, y_detector, gate, cap_scale):
    y_rf = y_detector + 1j * OMEGA * C_WIRE_RF
    z_branch = coil(l_series) + 1 / y_rf
    z_node = 1 / (1 / z_branch + 1 / coil(l_shunt))
    z_pad = cmim(C_BLOCK * cap_scale) + z_node
    y_in = 1 / z_pad + 1j * OMEGA * (C_PAD + C_BLOCK_PLATE)
    z_in = 1 / y_in
    gamma = (z_in - Z0) / (z_in + Z0)
    gate_over_port = abs(gate * (1 / y_rf) / z_branch * z_node / z_pad)
    gate_over_incident = abs(1 + gamma) * gate_over_port
    return gamma, gate_over_port, gate_over_incident


def db(x):
    return 20 * np.log10(abs(x))


def main():
    parser = argparse.ArgumentParser(description="Size the lumped match on the detector input")
    parser.add_argument("--detector", default=str(ROOT / "ip/detector.sp"),
                        help="detector or core netlist, for example build/extracted/core.spice from signoff extract")
    args = parser.parse_args()
    netlist = Path(args.detector).resolve()
    if not netlist.is_file():
        sys.exit(f"no detector netlist at {netlist}")
    print(f"detector netlist: {netlist}")

    # extract the detector input at each corner
    workdir = Path(tempfile.mkdtemp(prefix="match_"))
    init = (NGSPICE / ".spiceinit").read_text() + "\nset num_threads=1\n"
    (workdir / ".spiceinit").write_text(init)
    admittance = {}
    coupling = {}
    for name, mos, cap, scale, vdd, temp in CORNERS:
        print(f"extracting detector input, {name} ({mos}, cap {cap}, {vdd} V, {temp} C)", flush=True)
        y, gate = detector_admittance(workdir, netlist, mos, cap, vdd, temp)
        admittance[name] = y
        coupling[name] = gate
        print(f"  G = {y.real * 1e6:.1f} uS (Rp = {1 / y.real:.0f} ohm), "
              f"C = {y.imag / OMEGA * 1e15:.1f} fF, Q = {y.imag / y.real:.1f}, gate/rf = {abs(gate):.3f}")
    shutil.rmtree(workdir)

    # match exactly at the typical corner
    def exact_match(y_detector, gate):
        def residual(values):
            gamma = network(values[0] * 1e-9, values[1] * 1e-9, y_detector, gate, 1.0)[0]
            return [gamma.real, gamma.imag]

        # start from the lossless L-section, with the shunt coil at the node behind the DC block
        z_load = 1 / (y_detector + 1j * OMEGA * C_WIRE_RF)
        r_branch = z_load.real + (-z_load.imag) / COIL_Q
        x_branch = -np.sqrt(r_branch * (Z0 - r_branch))
        l_series_guess = (x_branch - z_load.imag) / OMEGA
        b_shunt = (1 / complex(r_branch, x_branch)).imag
        l_shunt_guess = 1 / b_shunt / OMEGA
        found = fsolve(residual, [l_series_guess * 1e9, l_shunt_guess * 1e9])
        return found, network(found[0] * 1e-9, found[1] * 1e-9, y_detector, gate, 1.0)[2]

    # report the gain left by the coil loss
    y_typ = admittance["typ"]
    exact, matched_gain = exact_match(y_typ, coupling["typ"])
    print(f"exact match at typ: Lser = {exact[0]:.2f} nH, Lsh = {exact[1]:.2f} nH, gain {matched_gain:.2f}")
    if matched_gain > GAIN_TARGET * 1.5:
        print(f"the gate is nearly lossless, so the match runs well above the gain of {GAIN_TARGET}")

    # compare with the best gain at any reflection
    best = minimize(lambda values: -network(values[0] * 1e-9, values[1] * 1e-9, y_typ, coupling["typ"], 1.0)[2],
                    exact, method="Nelder-Mead")
    best_gamma = network(best.x[0] * 1e-9, best.x[1] * 1e-9, y_typ, coupling["typ"], 1.0)[0]
    print(f"best gain at typ: {-best.fun:.2f} with Lser = {best.x[0]:.2f} nH, Lsh = {best.x[1]:.2f} nH, "
          f"S11 = {db(best_gamma):.1f} dB")

    # centre the slow and fast corners
    def spread(values):
        return sum(abs(network(values[0] * 1e-9, values[1] * 1e-9, admittance[name], coupling[name], scale)[0]) ** 2
                   for name, _, _, scale, _, _ in CORNERS[1:])

    centred = minimize(spread, exact, method="Nelder-Mead",
                       options={"xatol": 1e-4, "fatol": 1e-9}).x
    l_series, l_shunt = np.round(centred, 1) * 1e-9
    print(f"centred: Lser = {centred[0]:.2f} nH, Lsh = {centred[1]:.2f} nH")

    # print the netlist values
    side = np.sqrt(C_BLOCK / CMIM_DENSITY) * 1e6
    print("\nnetlist values")
    print(f"  Lser = {l_series * 1e9:.1f} nH, Rser = {OMEGA * l_series / COIL_Q:.2f} ohm")
    print(f"  Lsh  = {l_shunt * 1e9:.1f} nH, Rsh  = {OMEGA * l_shunt / COIL_Q:.2f} ohm")
    print(f"  XCblk = cap_cmim w=l={side:.1f}u ({C_BLOCK * 1e12:.1f} pF)")
    print(f"  Cpad = {C_PAD * 1e15:.0f} fF, Cw_rf = {C_WIRE_RF * 1e15:.0f} fF")

    # predict S11 and gain
    print("\nexpected at 2.4 GHz")
    for name, _, _, scale, _, _ in CORNERS:
        gamma, over_port, over_incident = network(l_series, l_shunt, admittance[name], coupling[name], scale)
        print(f"  {name:5s} S11 = {db(gamma):6.1f} dB, gate/port = {over_port:.2f}, "
              f"gate/incident = {over_incident:.2f}")


if __name__ == "__main__":
    main()
