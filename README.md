# Bilowa

Bilowa is a 2.4 GHz on-off-keyed wake-up receiver front end for the always-on domain of a sensor node, on IHP SG13G2. It turns the 50 ohm antenna port into a digital wake bit for Manchester data at 10 to 100 kbps, from one supply of 1.08 to 1.32 V between 0 and 70 C, with one 100 nA bias current from the host. A lumped LC match drives a PMOS square-law detector in subthreshold, and three common-source gain stages follow it. Each stage is held at its operating point by a five-transistor nanoamp OTA in DC feedback (the offset servo), so DC sees no gain and the chain never saturates on offset. A continuous-time comparator slices the last stage's output against a replica threshold. Every block is hand-written SPICE on sg13_lv MOS, cap_cmim and rhigh.

```
             coils Q 15 (off core)
 rfin --[ match ]-- rf --[ detector ]-- det --[ amp ]-- a1 --[ amp ]-- a2 --[ amp ]-- sl --[ slicer ]-- wake
                                |                  |     gain_stage + servo + clamp    |            |
 ibias --[ bias ]-- vbd --------+   vref vbl vblf vbt vcl --------------------------------      vth ---+
```

## Results

Each row is judged by `signoff` at the three corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives). Rows with a temperature list or mismatch samples are judged at every listed temperature and sample. Unmet rows are marked, and each stands in `signoff/pending` with its reason.

<!-- results: written by doc/results_table.py -->
<!-- end of results -->

The raw wake bit is not quiet at rest. The rms noise at sl is several times the 24 mV rest offset X (the sens bench prints both), so the bit toggles on noise without a carrier. This cannot be fixed within the locked rows and 12 uW, and the wake-pattern correlator that follows is meant to reject such false wakes.

## Getting started

On a fresh machine of this project's kind, set up and run the main job (the wake bench at typical, which prints its figures):

```
bash .ci/install && make wake
```

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make test
```

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest, and GNU make. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm antenna port, through the bond pad |
| wake | output | wake bit, high while a mark is received |
| ibias | input | 100 nA from the host into the bias tree |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

## Blocks

| Cell | File | Ports | Contents |
|---|---|---|---|
| match | ip/match.sp | rfin rf vss | series and shunt coils with Q 15 (off the core), pad estimate, 5 pF DC block |
| detector | ip/detector.sp | rf det vbd vdd vss | 9.6 pF coupling cap, 100 kohm gate bias, PMOS detector at 2 uA, NMOS diode load, carrier filter |
| gain_stage | ip/gain_stage.sp | in out vs vbl vcl vdd vss | M1 input, M2 source, M3 diode load (A0 near 24), M4 injection sink, M5 output clamp |
| servo | ip/servo.sp | inp inn vs vbt vdd vss | PMOS-input OTA on a 1 nA tail, 30 pF Cint |
| slicer | ip/slicer.sp | in th wake vbc vdd vss | PMOS-input comparator, second stage, starved inverters |
| bias | ip/bias.sp | ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss | mirror tree, vref and vth replicas, clamp gate, filtered stage bias |
| amp | ip/amp.sp | in out vref vbl vbt vcl vdd vss | gain_stage with its servo |
| bilowa | ip/bilowa.sp | rfin wake ibias vdd vss | the receiver |

The sizes are derived by the scripts in `sizing/` (`make sizing`), which run ngspice on the PDK and print the figures that the netlists carry.

## Testbenches

Each bench in `benches/` is a plain ngspice deck that instantiates the receiver and prints its figures as `name = number`. signoff supplies the models, corner, temperature, mismatch seed and leaf cells.

| Bench | Analysis | Rows |
|---|---|---|
| power | 200 us transient, no carrier | power |
| ac | small-signal ratio v(sl)/v(det) from the port | gain, band_low, band_high, gain_mismatch |
| sens | .noise at sl, 10 kHz gain, 3 us tone at -45 dBm, then `python3 -m bilowa_measure.sens` | sensitivity |
| s11 | AC at the 50 ohm port | s11 |
| offset | operating point per mismatch sample, with each servo's vs and margin | slicer_offset |
| wake | 5 us mark and 5 us space at -40 dBm from the operating point, with the recovery delay | wake_high, wake_low |
| pattern | Manchester 1 then 0 at 100 kbps and -45 dBm | pattern |
| loop | voltage injection at each servo's output | servo_stability |
| startup | 60 ms transient from a 100 us supply ramp | startup |

The sensitivity is an estimate from .noise, because ngspice devices are silent in transient. It is 6.2 times the rms noise at sl from 100 Hz to 1 MHz, referred back by the 10 kHz chain gain and divided by the detector responsivity from the tone.

## Sign-off status

`signoff run signoff/bilowa.toml` judges every row on the schematic netlists, since no block is drawn yet. The configuration adds the row gain_mismatch to the locked rows. One planted fault (`tests/faults/servo_inputs_swapped.patch`) swaps every servo's inputs and must fail the gain row. The open items, with their reasons, are listed in `signoff/pending`. See `doc/design_review.rst` for the review findings and the runs that cover them, and `doc/design-notes.md` for the design failures met so far.
