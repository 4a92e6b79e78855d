#!/usr/bin/env python3
# Bilowa slicer sizing

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
MODELS = NGSPICE / "models"
SLICER = ROOT / "ip/slicer.sp"

TH = 0.25
REST = 0.03
OVERDRIVE = 0.01
SEEDS = range(1, 31)

# name, MOS corner, vdd, temperature
CORNERS = [
    ("typ", "tt", 1.2, 27),
    ("slow", "ss", 1.08, 0),
    ("fast", "ff", 1.32, 70),
]

# Pair and mirror units: (instance, W, L, units per side)
PAIR = ("xmin1", 3.0, 2.5, 2)
MIRROR = ("xmmirror1", 1.0, 30.0, 1)

HEADER = """slicer {title}
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp {temp}
{option}
.include {slicer}
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vbc 0 50n
XMref vbc vbc vref vref sg13_lv_pmos w=1u l=8u
Vth ths 0 {th}
Rth ths th 100k
Xdut in th wake vbc vdd 0 slicer
Cload wake 0 10f
XMloadn next wake 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMloadp next wake vref vref sg13_lv_pmos w=1.12u l=0.13u
"""

OPERATING = """Vin in 0 {th}
.control
op
print @n.xdut.{pair}.nsg13_lv_pmos[gm] @n.xdut.{pair}.nsg13_lv_pmos[ids]
print @n.xdut.{mirror}.nsg13_lv_nmos[gm] @n.xdut.{mirror}.nsg13_lv_nmos[ids]
.endc
.end
"""

TRIP = """Vin in 0 {th}
.control
dc vin {low} {high} 50u
meas dc trip when v(wake)={half}
.endc
.end
"""

STEP = """Vin ins 0 PWL(0 {rest} 5u {rest} 5.05u {mark} 15u {mark} 15.05u {rest} 25u {rest})
Rin ins in 100k
.control
op
let irest = -i(vdd)
print irest
tran 5n 25u
meas tran fall when v(in)={middle} fall=1
meas tran wake_rise when v(wake)={half} rise=1
meas tran rise when v(in)={middle} rise=1
meas tran wake_fall when v(wake)={half} fall=1
let delay_on = wake_rise - fall
let delay_off = wake_fall - rise
print delay_on delay_off
.endc
.end
"""

CAPACITANCE = """Vin in 0 dc {th} ac 1
.control
foreach level {levels}
  alter vin dc = $level
  ac lin 1 100k 100k
  let cin = real(-imag(i(vin)) / (2 * pi * frequency))
  print cin
end
.endc
.end
"""


def simulate(workdir, name, deck):
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                         capture_output=True, text=True, timeout=600)
    if run.returncode:
        sys.exit(f"ngspice failed on {path}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    values = {}
    for key, value in re.findall(r"^\s*(\S+)\s*=\s*(\S+)", run.stdout, re.M):
        try:
            values.setdefault(key.lower(), []).append(float(value))
        except ValueError:
            pass
    return values


def deck(body, title, mos="tt", vdd=1.2, temp=27, option="", **fields):
    head = HEADER.format(title=title, models=MODELS, mos=mos, temp=temp, option=option,
                         slicer=SLICER, vdd=vdd, th=TH)
    return head + body.format(th=TH, half=vdd / 2, **fields)


def kit_mismatch():
    text = (MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    return {key: float(value) for key, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", text)}


def pelgrom(sigma, width, length, units):
    # one side is units devices in parallel, and the difference of two sides counts twice
    return sigma / np.sqrt(width * length * units) * np.sqrt(2)


def main():
    workdir = Path(tempfile.mkdtemp(prefix="slicer_"))
    init = (NGSPICE / ".spiceinit").read_text() + "\nset num_threads=1\n"
    (workdir / ".spiceinit").write_text(init)

    # Read the operating point at balance
    print(f"operating point at typ, in = th = {TH} V", flush=True)
    values = simulate(workdir, "op", deck(OPERATING, "operating point", pair=PAIR[0], mirror=MIRROR[0]))
    gm_pair = values[f"@n.xdut.{PAIR[0]}.nsg13_lv_pmos[gm]"][-1] * PAIR[3]
    id_pair = values[f"@n.xdut.{PAIR[0]}.nsg13_lv_pmos[ids]"][-1] * PAIR[3]
    gm_mirror = values[f"@n.xdut.{MIRROR[0]}.nsg13_lv_nmos[gm]"][-1] * MIRROR[3]
    id_mirror = values[f"@n.xdut.{MIRROR[0]}.nsg13_lv_nmos[ids]"][-1] * MIRROR[3]
    print(f"  pair side:   Id = {id_pair * 1e9:.1f} nA, gm = {gm_pair * 1e6:.2f} uS, gm/Id = {gm_pair / id_pair:.1f} /V")
    print(f"  mirror side: Id = {id_mirror * 1e9:.1f} nA, gm = {gm_mirror * 1e6:.2f} uS, gm/Id = {gm_mirror / id_mirror:.1f} /V")
    ratio = gm_mirror / gm_pair
    print(f"  mirror gm over pair gm = {ratio:.2f}")

    # Estimate the offset from the kit's Pelgrom figures
    kit = kit_mismatch()
    gm_over_id = gm_pair / id_pair
    terms = {
        "pair threshold": pelgrom(kit["sg13g2_lv_pmos_delvto_mm"], *PAIR[1:]) * 1e3,
        "mirror threshold": pelgrom(kit["sg13g2_lv_nmos_delvto_mm"], *MIRROR[1:]) * ratio * 1e3,
        "pair current factor": pelgrom(kit["sg13g2_lv_pmos_factuo_mm"], *PAIR[1:]) / gm_over_id * 1e3,
        "mirror current factor": pelgrom(kit["sg13g2_lv_nmos_factuo_mm"], *MIRROR[1:]) / gm_over_id * 1e3,
        "pair width": kit["sg13g2_lv_pmos_dw_mm"] * 1e6 / PAIR[1] * np.sqrt(2 / PAIR[3]) / gm_over_id * 1e3,
        "mirror width": kit["sg13g2_lv_nmos_dw_mm"] * 1e6 / MIRROR[1] * np.sqrt(2 / MIRROR[3]) / gm_over_id * 1e3,
    }
    print("offset sigma from Pelgrom, input referred")
    for name, sigma in terms.items():
        print(f"  {name:22s} {sigma:.2f} mV")
    total = np.sqrt(sum(sigma ** 2 for sigma in terms.values()))
    print(f"  {'total':22s} {total:.2f} mV")

    # Sweep the trip point over the mismatch seeds, two runs at a time
    print(f"mismatch runs at typ, {len(SEEDS)} seeds", flush=True)

    def trip(seed):
        body = deck(TRIP, "trip point", mos="tt_mismatch", option=f".option seed={seed}",
                    low=TH - 0.015, high=TH + 0.015)
        found = simulate(workdir, f"trip_{seed}", body).get("trip")
        offset = (found[-1] - TH) * 1e3 if found else float("nan")
        print(f"  seed {seed:2d}: {offset:+.2f} mV", flush=True)
        return offset

    with ThreadPoolExecutor(max_workers=2) as pool:
        offsets = np.array(list(pool.map(trip, SEEDS)))
    if np.isnan(offsets).any():
        sys.exit("a mismatch run found no trip point inside the sweep")
    print(f"  mean {offsets.mean():+.2f} mV, sigma {offsets.std(ddof=1):.2f} mV, "
          f"worst {np.abs(offsets).max():.2f} mV")

    # Step the input across th at each corner
    print(f"step from th + {REST * 1e3:.0f} mV to th - {OVERDRIVE * 1e3:.0f} mV and back")
    for name, mos, vdd, temp in CORNERS:
        print(f"  {name} ({mos}, {vdd} V, {temp} C)", flush=True)
        body = deck(STEP, "step", mos=mos, vdd=vdd, temp=temp, rest=TH + REST,
                    mark=TH - OVERDRIVE, middle=TH + (REST - OVERDRIVE) / 2)
        found = simulate(workdir, f"step_{name}", body)
        print(f"    rest current {found['irest'][-1] * 1e9:.0f} nA, "
              f"delay to wake high {found['delay_on'][-1] * 1e9:.0f} ns, "
              f"to wake low {found['delay_off'][-1] * 1e9:.0f} ns")

    # Load the input with a small signal
    levels = [TH + REST, TH + OVERDRIVE, TH, TH - OVERDRIVE, TH - 0.03, 0.1]
    print("input capacitance at typ, 100 kHz", flush=True)
    found = simulate(workdir, "cin", deck(CAPACITANCE, "input capacitance",
                                          levels=" ".join(f"{level:.3f}" for level in levels)))
    for level, cin in zip(levels, found["cin"]):
        print(f"  in = {level:.3f} V: {cin * 1e15:.1f} fF")

    shutil.rmtree(workdir)


if __name__ == "__main__":
    main()
