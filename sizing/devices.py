#!/usr/bin/env python3
"""Bilowa device sizing from the kit through ngspice."""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
BOLTZMANN_OVER_Q = 8.617333e-5


def run(body, corner="tt", temp=27.0, vdd=1.2):
    """Run an operating point and return the printed values."""
    deck = f"""* sizing
.lib {KIT}/models/cornerMOSlv.lib mos_{corner}
.temp {temp}
.param vdd={vdd}
Vdd vdd 0 {vdd}
{body}
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        init = (KIT / ".spiceinit").read_text() + "\nset num_threads=1\n"
        Path(folder, ".spiceinit").write_text(init)
        Path(folder, "deck.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=300)
    values = {}
    for line in done.stdout.splitlines():
        name, _, rest = line.partition("=")
        words = rest.split()
        if words and name.strip():
            try:
                values[name.strip().lower()] = float(words[0].rstrip(","))
            except ValueError:
                pass
    if done.returncode or not values:
        sys.exit(f"sizing: ngspice failed\n{done.stdout[-2000:]}")
    return values


def diode(kind, width, length, current, fingers=1, corner="tt", temp=27.0, vdd=1.2):
    """Gate voltage, gm and gm/Id of a diode-connected device at a current."""
    if kind == "n":
        body = f"X1 d d 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}\nI1 0 d {current}"
        probe = "@n.x1.nsg13_lv_nmos"
    else:
        body = f"X1 d d vdd vdd sg13_lv_pmos w={width}u l={length}u ng={fingers}\nI1 d 0 {current}"
        probe = "@n.x1.nsg13_lv_pmos"
    body += f"\n.control\nop\nprint v(d) {probe}[gm] {probe}[cgg]\n.endc"
    values = run(body, corner, temp, vdd)
    gate = values["v(d)"] if kind == "n" else vdd - values["v(d)"]
    gm = values[f"{probe}[gm]"]
    return gate, gm, gm / float(current.rstrip("un")) / {"u": 1e-6, "n": 1e-9}[current[-1]]


def main():
    print("sizing: stage input device M1, five 1 um fingers, l=10u at 1.0 uA")
    vgs, gm1, ratio = diode("n", 5, 10, "1.0u", fingers=5)
    print(f"  vref = {vgs:.3f} V, gm = {gm1 * 1e6:.2f} uS, gm/Id = {ratio:.1f} /V")
    slope = 1 / ratio
    print(f"  n UT = {slope * 1e3:.1f} mV, so the stage is linear over {slope * math.log(1 + 1 / 25) * 1e3:.2f} mV at its input")

    print("sizing: diode load M3, 0.15u x 10u, current at vref")
    points = []
    for nano in (30, 40, 50):
        vgs3, gm3, _ = diode("n", 0.15, 10, f"{nano}n")
        points.append((vgs3, math.log(nano)))
        print(f"  {nano} nA: vgs = {vgs3:.3f} V, gm = {gm3 * 1e6:.2f} uS")
    (v_low, i_low), (v_high, i_high) = points[0], points[-1]
    at_vref = math.exp(i_low + (vgs - v_low) * (i_high - i_low) / (v_high - v_low))
    print(f"  M3 carries {at_vref:.0f} nA at vref, so A0 = 1000 / {at_vref:.0f} = {1000 / at_vref:.1f}")

    print("sizing: stage source M2, moderate inversion for low gm, 1.3 uA")
    vsg, gm2, ratio2 = diode("p", 5, 10, "1.3u", fingers=5)
    print(f"  vsg = {vsg:.3f} V, gm = {gm2 * 1e6:.2f} uS, gm/Id = {ratio2:.1f} /V (M1 has {ratio:.1f})")
    for corner, temp, vdd in (("ss", 0.0, 1.08), ("ff", 70.0, 1.32)):
        vsg_c, _, _ = diode("p", 5, 10, "1.3u", fingers=5, corner=corner, temp=temp, vdd=vdd)
        print(f"  {corner} {vdd} V {temp:g} C: gate {vdd - vsg_c - 0.36:+.2f} V from a 0.36 V output, saturated while under |Vt|")

    print("sizing: offset servo highpass")
    tail = 1.0e-9
    cint = 1.5e-15 * 141 * 141
    k = 0.3
    a0 = 24
    ut = BOLTZMANN_OVER_Q * 300.15
    gm_ota = tail / (2 * 1.35 * ut)
    f_hp = a0 * k * gm_ota / (2 * math.pi * cint)
    print(f"  I_tail = {tail * 1e9:.3f} nA, Cint = {cint * 1e12:.1f} pF ({cint * 1e12 / (tail * 1e9):.0f} pF/nA)")
    print(f"  gm_ota = {gm_ota * 1e9:.2f} nS, f_hp = {f_hp:.0f} Hz a stage, chain edge near {1.96 * f_hp:.0f} Hz")

    print("sizing: servo mirror diode, three 0.3u x 10u in series, at 0.5 nA")
    for corner, temp in (("tt", 27.0), ("ss", 0.0), ("ff", 70.0)):
        body = ("X1 d d m 0 sg13_lv_nmos w=0.3u l=10u\nX2 m d n 0 sg13_lv_nmos w=0.3u l=10u\n"
                "X3 n d 0 0 sg13_lv_nmos w=0.3u l=10u\nI1 0 d 0.5n\n"
                ".control\nop\nprint v(d)\n.endc")
        gate = run(body, corner, temp)["v(d)"]
        ut_corner = BOLTZMANN_OVER_Q * (temp + 273.15)
        print(f"  {corner} {temp:g} C: vgs = {gate * 1e3:.0f} mV = {gate / ut_corner:.1f} UT")
    print("  below about 3 UT the diode leaves saturation and the servo gains a systematic offset")


if __name__ == "__main__":
    main()
