# Bilowa

Bilowa is a 2.4 GHz on-off-keyed wake-up receiver front end for the always-on domain of a sensor node, on IHP SG13G2. It turns the 50 ohm antenna port into a digital wake bit for Manchester data at 10 to 100 kbps, from one supply of 1.08 to 1.32 V between 0 and 70 C, with one 100 nA bias current from the host. A lumped LC match drives a PMOS square-law detector in subthreshold, and three common-source gain stages follow it. Each stage is held at its operating point by a five-transistor nanoamp OTA in DC feedback (the offset servo), so DC sees no gain and the chain never saturates on offset. A continuous-time comparator slices the last stage's output against a replica threshold. Every block is hand-written SPICE on sg13_lv MOS, cap_cmim and rhigh. A wake-pattern correlator in SystemVerilog (rtl/) decodes the raw wake bit on the host's always-on clock and raises wake_irq on a programmable 64-chip pattern.

```
             coils Q 15 (off core)  |<------------------------ drawn core ------------------------>|
 rfin --[ match ]-- rf --[ detector ]-- det --[ stage ]-- a1 --[ stage ]-- a2 --[ stage ]-- sl --[ slicer ]-- wake
                                |                 each stage with its servo                    |            |
 ibias --[ bias ]-- vbd --------+   vref vbl vblf vbt vcl ----------------------------------------      vth ---+

 wake --[ sync ]--[ chip tracker ]--[ 64-chip history, distance ]-- wake_irq      (rtl/, on clk from the host)
```

## Results

Each row is judged by `signoff` at the three corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives). Rows with a temperature list or mismatch samples are judged at every listed temperature and sample. Unmet rows are marked, and each stands in `signoff/pending` with its reason.

<!-- results: written by doc/results_table.py -->

Figures from the clean-clone CI run of commit 8fbe843 on 2026-12-25 (`CI=true bash .ci/run` pinned to two cores, empty HOME). Each bench simulates the extracted layout of the drawn cells, and the match, the slicer and the bias tree, which are not drawn, from their schematics.
A corner's figure is its worst value over temperature and mismatch samples. The correlator's rows run once and stand in the typ column, and the flow's slack rows name the corner that they time.

| Row | Limit | typ | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| power (uW) | at most 12 | 9.858 |  |  | extracted core | met |
| power_stretch (uW) | at most 6 | 9.858 (unmet) |  |  | extracted core | unmet, stretch |
| gain (dB) | at least 66 | 73.32 | 75.12 | 69.61 | extracted core | met |
| band_low (kHz) | at most 3 | 1.473 | 1.223 | 1.625 | extracted core | met |
| band_high (kHz) | at least 120 | 229.9 | 215 | 257.7 | extracted core | met |
| sensitivity (dBm) | at most -45 | -53.05 | -53.91 | -51.76 | extracted core | met |
| sensitivity_stretch (dBm) | at most -52 | -53.05 | -53.91 | -51.76 (unmet) | extracted core | unmet, stretch |
| s11 (dB) | at most -8 | -19.98 | -26.22 | -17.75 | extracted core | met |
| slicer_offset (mV) | at most 40 |  | 34.94 |  | extracted core | met |
| wake_high | at least 0.9 | 1 | 1 | 0.9998 | extracted core | met |
| wake_low | at most 0.1 | 9.715e-07 | 6.778e-08 | 9.348e-06 | extracted core | met |
| pattern | at least 0.9 | 1 |  |  | extracted core | met |
| servo_stability (deg) | at least 45 | 89.6 | 89.67 | 89.55 | extracted leaf cells | met |
| startup (ms) | at most 50 | 7.91 | 12.05 | 4.663 | extracted core | met |
| model_gain (dB) | at most 1.5 | 0.166 | 0.3245 | 0.1913 | model against extracted core | met |
| correlator_failures | at most 0 | 0 |  |  | correlator RTL in Icarus | met |
| correlator_setup_slow (ns) | at least 0 | 8.435 |  |  | routed correlator, OpenROAD flow | met |
| correlator_hold_slow (ns) | at least 0 | 0.223 |  |  | routed correlator, OpenROAD flow | met |
| correlator_setup_fast (ns) | at least 0 | 9.347 |  |  | routed correlator, OpenROAD flow | met |
| correlator_hold_fast (ns) | at least 0 | 0.064 |  |  | routed correlator, OpenROAD flow | met |
| correlator_route_drc | at most 0 | 0 |  |  | routed correlator, OpenROAD flow | met |
| gain_mismatch (dB) | at least 66 |  | 69.39 | 67.4 | extracted core | met |
| band_low_mismatch (kHz) | at most 3 |  | 1.316 | 2.195 | extracted core | met |
| model_chain_gain (dB) | at least 66 | 73.15 | 74.79 | 69.42 | model from extracted blocks | met |
| supply_rejection (dB) | at least 30 | 38.29 | 36.67 | 39.78 | extracted core | met |
| power_front_end (uW) | at most 10.5 | 9.858 |  |  | extracted core | met |
| correlator_gating_hold_slow (ns) | at least 0 | 0.227 |  |  | routed correlator, OpenROAD flow | met |
| correlator_gating_hold_fast (ns) | at least 0 | 0.064 |  |  | routed correlator, OpenROAD flow | met |
| correlator_electrical_slow | at most 0 | 0 |  |  | routed correlator, OpenROAD flow | met |
| correlator_electrical_fast | at most 0 | 0 |  |  | routed correlator, OpenROAD flow | met |
| correlator_klayout_drc | at most 0 | 0 |  |  | routed correlator, OpenROAD flow | met |
| correlator_power (uW) | at most 1.5 | 1.49 |  |  | routed correlator, OpenROAD flow | met |
| correlator_power_method | 0.8 to 1.3 | 1.132 |  |  | routed correlator, OpenROAD flow | met |
| correlator_area (um2) | at most 42000 | 3.974e+04 |  |  | routed correlator, OpenROAD flow | met |

<!-- end of results -->

The drawn cells each have a configuration of their own with one row on the cell alone:

<!-- cells: written by doc/results_table.py -->

Figures from the clean-clone CI run of commit 8fbe843 on 2026-12-25 (`CI=true bash .ci/run` pinned to two cores, empty HOME), one configuration of kind analog for each cell, on its extracted layout.

| Cell | Area (um2) | Wiring (fF) | Row | Limit | typ | slow | fast | Verdict |
|---|---|---|---|---|---|---|---|---|
| detector | 8560 | 129 | detector_step (mV) | at least 1.1 | 1.64 | 1.756 | 1.495 | PASS |
| gain_stage | 886 | 83 | stage_gain (dB) | at least 21 | 24.09 | 24.62 | 22.65 | PASS |
| servo | 35299 | 181 | servo_offset (mV) | at most 2 | 0.4159 | 0.4629 | 1.061 | PASS |
| core | 153907 | 1062 | core_gain (dB) | at least 66 | 72.74 | 74.46 | 68.8 | PASS |

<!-- end of cells -->

![Chain gain at the three corners](doc/chain_gain.png)

The plot is drawn by `make plots` (doc/plot_gain.py) from the ac bench at each corner on the extracted core. The dotted lines mark the 66 dB gain row and the 3 kHz and 120 kHz band rows.

The raw wake bit is not quiet at rest. At typ the rms noise at sl is 192 mV against a rest offset X of 24.3 mV (sens bench in the same CI run, an estimate from .noise), so the bit toggles on noise without a carrier. This cannot be fixed within the locked rows and 12 uW, and the wake-pattern correlator that follows is meant to reject such false wakes.

## Getting started

On a fresh machine of this project's kind, set up and run the main job (the wake bench at typical on the drawn core, which `make wake` draws first, and which prints its figures):

```
bash .ci/install && make wake
```

Run the tests (pytest, `make layout`, then `signoff run` on every configuration in `signoff/`):

```
make test
```

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, OpenVAF, Magic, Netgen and KLayout (with its Python module), Icarus Verilog, Yosys (with read_slang), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with its venv module, and GNU make. `.ci/install` makes a virtual environment in `build/venv` with numpy, scipy, pytest, the klayout module and matplotlib, and the Makefile runs every Python tool from it, the benches' post scripts included, so the set-up works with Debian's own python3 as well as with another python3 first on PATH. `make layout` draws the cells into `build/layout/`, `make model` compiles the Verilog-A model into `build/model/`, and `make test` does both first. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm antenna port, through the bond pad, up to -20 dBm |
| wake | output | wake bit, high while a mark is received |
| ibias | input | 100 nA from the host into the bias tree, with 100 Mohm from vdd in parallel in every bench (doc/datasheet.md, Operating conditions) |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| clk | input | correlator clock from the host's always-on domain, four samples a chip (800 kHz for 100 kbps), within 2%, 50% duty cycle |
| rst_n | input | correlator reset, asserted low asynchronously, released synchronously |
| pattern[63:0], tolerance[6:0], rate[3:0] | input | static correlator settings: the chip pattern, the chip errors allowed, and a sample every rate + 1 clocks |
| wake_clear | input | clears wake_irq, synchronous to clk |
| wake_irq | output | asserted one chip after the last 64 chips lie within tolerance of pattern, held until cleared |

## Blocks

| Cell | File | Ports | Contents |
|---|---|---|---|
| match | ip/match.sp | rfin rf vdd vss | 5 pF DC block at the pad, shunt coil to vdd and series coil with Q 15 (off the core), pad estimate |
| detector | ip/detector.sp | rf det vbd vdd vss | 5 pF coupling cap, 40 kohm gate bias, PMOS detector at 2 uA, NMOS diode load, carrier filter |
| gain_stage | ip/gain_stage.sp | in out vs vbl vcl vdd vss | M1 input, M2 source, M3 load of seven unit fingers in series (A0 of 35), M4 injection sink on 300 kohm, M5 output clamp |
| servo | ip/servo.sp | inp inn vs vbt vdd vss | PMOS-input OTA on a 7 nA tail, four-high mirror, 45 pF Cint |
| core | ip/core.sp | rf det a1 a2 sl vbd vref vbl vblf vbt vcl vdd vss | the detector and three gain stages, each with its servo |
| slicer | ip/slicer.sp | in th wake vbc vdd vss | PMOS-input comparator, second stage, starved inverters |
| bias | ip/bias.sp | ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss | mirror tree behind an 18 Mohm and 22 pF gate line filter, vref and vth replicas, clamp gate, filtered stage bias |
| bilowa | ip/bilowa.sp | rfin wake ibias vdd vss | the receiver |

The sizes are derived by the scripts in `sizing/` (`make sizing`), which run ngspice on the PDK and print the figures that the netlists carry. The coils are sized on the extracted core with `python3 sizing/match.py --detector build/extracted/core.spice`, after `signoff extract signoff/core.toml core`.

## Layout

The detector, the gain stage, the servo and the core are drawn by the Magic Tcl scripts in `layout/`, from the kit's device generators, with the drawing helpers shared in `layout/draw.tcl`. `make layout` writes their GDS into `build/layout/`, and nothing drawn is committed. The core places one drawn detector and three drawn gain stages, each beside its servo, and brings every port to its left edge. The coupling cap's bottom plate faces rf, so its 35 fF to the tied shield loads the match, on which the coils are tuned, and not the detector gate.

| Cell | Placement |
|---|---|
| detector | Cc as a 2 x 2 MIM array over a p+ tap sheet tied to vss, with a ring of taps 2 um outside it, and the detector, load, bias resistor and carrier filter in a row above it |
| gain_stage | M1 and M3 unit fingers interdigitated in one row with a dummy at each end, M2, M5 and M4 above, M4's resistor in two segments |
| servo | input pair (dummy, A, B, B, A, dummy) and the two mirror stacks (dummy, 1 2 2 1 1 2 2 1, dummy, dummies tied to vss) in rows along Cint's lower edge, 4 um clear of the 3 x 3 MIM array, with no device under it |
| core | three servos and the detector in a 2 x 2 grid, the three stages stacked beside the detector |

![Drawn core](doc/core.png)

The picture is drawn from `build/layout/core.gds` by `doc/plot_core.py` (`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plot_core.py`).

## Testbenches

Each bench in `benches/` is a plain ngspice deck that prints its figures as `name = number`. signoff supplies the models, corner, temperature, mismatch seed and cells, with the drawn ones from their extraction. The benches that carry the 2.4 GHz carrier (wake, pattern, sens, detector_step, the model's detector block and the datasheet's wake plot) take trapezoidal steps, because Gear's damping read the detector step 7 to 10% low at the step that its error control takes (doc/design-notes.md, Carrier integration). The receiver benches instantiate `bilowa`:

| Bench | Analysis | Rows |
|---|---|---|
| power | 200 us transient, no carrier | power |
| ac | small-signal ratio v(sl)/v(det) from the port, band edges voided below 60 dB of peak gain | gain, band_low, band_high, gain_mismatch, band_low_mismatch |
| psr | ac source on vdd with the port in 50 ohm, ripple at sl over the chain gain at each frequency | supply_rejection |
| sens | .noise at sl, 10 kHz gain, 1.4 us tone at -45 dBm, then `python3 -m bilowa_measure.sens` | sensitivity |
| s11 | AC at the 50 ohm port | s11 |
| offset | operating point per mismatch sample, with each servo's vs and margin | slicer_offset |
| wake | 5 us mark and 5 us space at -40 dBm from the operating point, with the recovery delay, the chain's extremes and the detector tail | wake_high, wake_low |
| pattern | Manchester 1 then 0 at 100 kbps and -45 dBm | pattern |
| loop | voltage injection at each servo's output, on the drawn leaf cells, with the loop's sign checked at 10 mHz | servo_stability |
| startup | 60 ms transient from a 100 us supply ramp, until sl holds within 40 mV of vth and the supply current within 2% of its final value | startup |
| model | command bench `python3 -m bilowa_model.bench`: block runs, fits, then the Verilog-A chain | model_gain, model_chain_gain |
| correlator | command bench `sh benches/correlator.sh`: the self-checking testbench benches/correlator_tb.sv in Icarus on rtl/, at 64 and 32 chips | correlator_failures |
| correlator_flow | command bench `bash flow/run.sh`: the OpenROAD flow from rtl/ to a routed block, slack at slow and fast with a 5% derate, DRC, area, power from a gate-level idle-stream simulation, and one register's clock energy against ngspice | correlator_setup_slow and the other correlator_ rows |

Each drawn cell has a bench of its own in a configuration of kind analog, with its bias lines made by diode fixtures in the deck, so that only drawn cells are simulated:

| Configuration | Bench | Row |
|---|---|---|
| signoff/detector.toml | detector_step: 1.5 us tone at -45 dBm through the match | detector_step, 1.1 mV or more |
| signoff/gain_stage.toml | gain_stage_gain: one stage with its servo, loaded by the next stage's input | stage_gain, 21 dB or more |
| signoff/servo.toml | servo_offset: DC sweep of the OTA at its rest point | servo_offset, 2 mV or less |
| signoff/core.toml | core_gain: the core from det to sl with its bias from fixtures | core_gain, 66 dB or more |

The sensitivity is an estimate from .noise, because ngspice devices are silent in transient. It is 6.2 times the rms noise at sl from 100 Hz to 1 MHz, referred back by the 10 kHz chain gain and divided by the detector responsivity from the tone. At typ the bench finds 41.5 uV rms referred to det and a responsivity of 52.0 kV/W (clean-clone CI run of commit c79b623, extracted core).

`make crossings` runs the short benches once, outside CI, at the crossings of the ranges (slow at 70 C, fast at 1.08 V and 70 C, each MOS corner with the opposite passives), the startup bench at slow and 70 C, and the wake bench at -20 dBm at typ, slow and fast. Its configuration is `crossings/crossings.toml`, and doc/crossings.md records the runs.

## Behavioural model

The Verilog-A model in `model/` has one module a block: the detector (responsivity, output pole, offset and noise), the gain stage with its servo (gain, output pole, servo highpass, the swing limit each way, the rate at which a limited output recovers, the servo's range and offset, and input noise, white and flicker), and the slicer (threshold, offset and delay). Its input is the available carrier power at the antenna port, in watts, so a transient needs no carrier. `make model` compiles it with OpenVAF.

The model bench lists the cells that it simulates, and at each corner it runs these block benches in `benches/model/` on the same extracted cells and schematics as the other benches:

| Deck | What is fitted |
|---|---|
| cascade.sp | each stage's gain, output pole and highpass corner, with the three stages in cascade as in the core |
| stages.sp | each stage's input noise, servo range, servo offset, swing and recovery, one stage at a time |
| detector.sp | det's rest offset, output pole and noise, and the responsivity from a -45 dBm tone through the match |
| slicer.sp | the threshold X, the trip point and the delay at 10 mV overdrive |
| chain.sp | the transistors' chain gain at 10 kHz, which the model is compared with |

It then simulates the model's chain (`model/chain_ac.sp`, `model/chain_wake.sp`) and prints gain_error_db, the model's chain gain (gain_db), its sensitivity estimate from .noise and its recovery after a -40 dBm mark. The stages are fitted in cascade because stages 2 and 3 share vblf, and stage 2 gains 0.8 dB from the third stage's output that couples back into it.

The model carries three sweeps that are too long for CI. Run `make model-samples` first, which runs the model bench over 30 mismatch samples at typ and slow through `sweeps/sweeps.toml` (about 250 CPU-minutes, 6 runs at once), then any of:

| Target | Run |
|---|---|
| `make ber` | 1000 bits of 100 kbps Manchester at each power from -60 to -40 dBm in 2 dB steps, for the nominal run and each sample at typ and slow, with seeded noise referred to det |
| `make false-wake` | 20 ms at rest with the same noise, typ and slow, toggles of the raw wake bit per second |
| `make low-rate` | 10 kbps Manchester after 2 ms of marks and after 2 ms of spaces, at -45 dBm without noise, typ and the 30 samples at slow |

`make cosim` runs the model with the correlator's RTL from the antenna to wake_irq through ngspice's d_cosim and Icarus (model/chain_cosim.sp, bilowa_model/cosim.py). doc/sweeps.md records each run. The noise is a seeded waveform read by XSPICE's filesource, with a density of white plus 1/f fitted to the block runs' .noise, because the model's own noise sources are silent in a transient.

`make missed-wake` counts the packets that the correlator's RTL misses on the chain model, from -56 to -44 dBm in 1 dB steps at typ and slow, 600 packets a power after 5 ms at rest. The model's raw wake bit is replayed into rtl/ under Icarus (model/replay_tb.sv, bilowa_model/missed_wake.py), and every rate carries its 95% bound. `--preamble 32` sends 16 Manchester ones ahead of each pattern. doc/sweeps.md records the runs.

`make packet-10k` sends one packet of the shipped pattern at 10 kbps through the extracted receiver at typ, slow and fast (sweeps/packet_10k.sp through `signoff sim`), with det driven by a current step equal to the detector step of a -45 dBm tone at that corner, and prints the raw bit's rise and fall delays for each mark (`python3 -m bilowa_measure.edges`). The correlator's testbench takes its 10 kbps delays from this run.

## Sign-off status

`signoff run signoff/bilowa.toml` judges every row on the extracted core, with the match, the slicer and the bias tree from their schematics, because they are not drawn. The configuration adds the rows gain_mismatch, band_low_mismatch, supply_rejection (at least 30 dB from 1 to 200 kHz, referred to det) and power_front_end (10.5 uW or less at typ, which leaves 1.5 uW of the power row to the wake-pattern logic) to the locked rows. The planted faults are patches that signoff applies to a copy:

| Fault | Where | Caught by |
|---|---|---|
| tests/faults/servo_inputs_swapped.patch | the servo's input pair in ip/servo.sp and its labels in layout/servo.tcl, rebuilt by `make layout` | gain row (signoff/bilowa.toml) |
| tests/faults/servo_mirror_via_missing.patch | one via of the servo mirror in layout/servo.tcl | LVS (signoff/servo.toml) |
| tests/faults/detector_reference_halved.patch | the detector reference mirror in ip/bias.sp, which stays schematic, at half its fingers | model_chain_gain row (signoff/bilowa.toml) |
| tests/faults/shunt_coil_to_ground.patch | the match's shunt coil in ip/match.sp returned to vss | supply_rejection row (signoff/bilowa.toml) |
| tests/faults/tolerance_off_by_one.patch | the correlator's tolerance compare in rtl/pattern_match.sv made strict | correlator_failures row (signoff/bilowa.toml) |

The correlator's power row (correlator_power, 1.5 uW at 800 kHz) is met at 1.49 uW in the CI run of commit 8fbe843. The figure is read from a copy of the kit's typical Liberty in which each default internal_power group applies only where Liberty applies it, because OpenSTA adds it to the state-dependent groups. The correlator_power_method row checks the copy's figure for one register against the kit's transistor netlist in ngspice (doc/datasheet.md, Power and area). The open items, with their reasons, are listed in `signoff/pending`. `doc/datasheet.md` is the IP's datasheet, and `doc/sweeps.md` records the model's sweeps. See `doc/design_review.rst` for the review findings and the runs that cover them, `doc/design-notes.md` for the design failures met so far, and `doc/ci-time.md` for the time a CI run takes.
