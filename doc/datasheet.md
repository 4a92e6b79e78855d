# Bilowa datasheet

Bilowa is the analog front end of a 2.4 GHz on-off-keyed wake-up receiver for the always-on domain of a sensor node, on IHP SG13G2. It takes the carrier from a 50 ohm antenna port and gives you a digital wake bit that is high while a mark is received. A wake-pattern correlator in synthesisable SystemVerilog comes with the IP. It decodes Manchester chips at 10 to 100 kbps from that bit on your always-on clock and raises wake_irq when it finds your pattern. The front end runs from one supply of 1.08 to 1.32 V between 0 and 70 C and needs one 100 nA bias current from the host. It draws 9.9 uW at typ.

A lumped LC match with two external coils drives a PMOS square-law detector in subthreshold. Three common-source gain stages follow, each held at its operating point by its own offset servo (a five-transistor OTA in DC feedback), so the chain has no gain at DC and never saturates on offset. A continuous-time comparator slices the last stage's output against a replica threshold. Every block is hand-written SPICE on sg13_lv MOS, cap_cmim and rhigh.

Unless a figure says otherwise, it comes from ngspice on the extracted layout of the drawn cells (the detector, the gain stage, the servo and the core that holds them), with the match, the slicer and the bias tree from their schematics, because these three are not drawn. The correlator's figures come from its RTL in Icarus and from its OpenROAD flow, and the last four sections from the behavioural model, and each says so.

## Block diagram

```
        external coils   |<---------------------------- drawn core ---------------------------->|
 rfin --[ match ]-- rf --[ detector ]-- det --[ stage 1 ]-- a1 --[ stage 2 ]-- a2 --[ stage 3 ]-- sl --[ slicer ]-- wake
                               |                servo 1            servo 2            servo 3               |
 ibias --[ bias tree ]-- vbd --+   vref vbl vblf vbt vcl to the stages and servos               vth vbc ----+

 wake --[ sync ]--[ chip tracker ]-- chip --[ 64-chip history and distance ]-- wake_irq
          clk, rst_n, rate             chip clock gate     pattern, tolerance
```

| Cell | Drawn | Contents |
|---|---|---|
| match | no | 5 pF MIM DC block at the pad, shunt coil to vdd and series coil (off chip), bond pad |
| detector | yes | 5 pF coupling cap, 20 kohm gate bias, PMOS detector at 2 uA, NMOS diode load, carrier filter |
| gain_stage | yes | input device, PMOS source, seven-finger diode load (A0 of 35), injection sink on 300 kohm, output clamp |
| servo | yes | PMOS-input OTA on a 7 nA tail, 45 pF integrating cap |
| core | yes | the detector and three gain stages, each beside its servo |
| slicer | no | PMOS-input comparator, second stage, starved inverters |
| bias | no | mirror tree from ibias, vref and vth replicas, clamp gate, filtered stage bias |
| wake_correlator | flow | synchroniser, chip tracker, clock gate and 64-chip correlator in rtl/, placed and routed by the OpenROAD flow in flow/ |

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm antenna port, through the bond pad and the match |
| wake | output | wake bit, CMOS level, high while a mark is received |
| ibias | input | 100 nA from the host into the bias tree |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

The correlator's ports are listed in its own section below. The benches load wake with 10 fF. The output inverter is sized to drive about 13 fF in a few ns, so you should place the correlator's input close to the IP.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Host bias current into ibias | | 100 | | nA |
| Carrier frequency | | 2.4 | | GHz |
| Data rate, Manchester | 10 | | 100 | kbps |
| Source impedance at rfin | | 50 | | ohm |
| Input power at rfin | | | -20 | dBm |

Every figure in this datasheet is taken with ibias fed from 100 nA in parallel with 100 Mohm from vdd, as in every bench, so the bias tree also takes that resistor's current. The largest input is the strongest carrier that the project has run and seen working, -20 dBm (doc/crossings.md). A stronger carrier was seen failing at the slow corner, where the raw bit stays high past the end of a 100 kbps space.

The rows are judged at three corners, in which the passives follow the MOS corner. A row that names fewer corners, a temperature list or mismatch samples says so in the table below.

| Corner | MOS | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | 0 C | worst case (wcs) |
| fast | ff | 1.32 V | 70 C | best case (bcs) |

The corners between these ends (for example slow MOS at 70 C) were run once on commit 5c7304c, and doc/crossings.md records them. Every figure met its row there, with the least margin on S11 at slow and 70 C (-14.1 dB) and on the gain with fast MOS and slow passives (67.9 dB).

## Electrical characteristics

The rows below are those of signoff/bilowa.limits.toml and signoff/bilowa.toml, with the figure that `signoff` judges each row on.

<!-- rows: written by doc/datasheet_tables.py -->

Figures from the clean-clone CI run of commit 8fbe843 on 2026-12-25, pinned to two cores. Every bench simulates the extracted layout of the drawn cells, and the match, the slicer and the bias tree from their schematics, because they are not drawn. A corner's figure is the worst of the values listed under Taken over. A blank cell is a corner at which the row is not judged. The correlator's rows run once and stand in the typ column.

| Row | Figure | Limit | typ | slow | fast | Taken over | Source | Status |
|---|---|---|---|---|---|---|---|---|
| power (uW) | power.power_uw | at most 12 | 9.858 |  |  | one run | extracted core | met |
| power_stretch (uW) | power.power_uw | at most 6 | 9.858 (unmet) |  |  | one run | extracted core | unmet, stretch |
| gain (dB) | ac.gain_db | at least 66 | 73.32 | 75.12 | 69.61 | one run | extracted core | met |
| band_low (kHz) | ac.f_low_khz | at most 3 | 1.473 | 1.223 | 1.625 | one run | extracted core | met |
| band_high (kHz) | ac.f_high_khz | at least 120 | 229.9 | 215 | 257.7 | one run | extracted core | met |
| sensitivity (dBm) | sens.sensitivity_dbm | at most -45 | -53.05 | -53.91 | -51.76 | one run | extracted core | met |
| sensitivity_stretch (dBm) | sens.sensitivity_dbm | at most -52 | -53.05 | -53.91 | -51.76 (unmet) | one run | extracted core | unmet, stretch |
| s11 (dB) | s11.s11_db | at most -8 | -19.98 | -26.22 | -17.75 | one run | extracted core | met |
| slicer_offset (mV) | offset.slicer_offset_mv | at most 40 |  | 34.94 |  | 30 mismatch samples at 0 and 70 C | extracted core | met |
| wake_high | wake.high_frac | at least 0.9 | 1 | 1 | 0.9998 | one run | extracted core | met |
| wake_low | wake.low_frac | at most 0.1 | 9.715e-07 | 6.778e-08 | 9.348e-06 | one run | extracted core | met |
| pattern | pattern.chip_margin | at least 0.9 | 1 |  |  | one run | extracted core | met |
| servo_stability (deg) | loop.pm_deg | at least 45 | 89.6 | 89.67 | 89.55 | 3 loops | extracted leaf cells | met |
| startup (ms) | startup.settle_ms | at most 50 | 7.91 | 12.05 | 4.663 | one run | extracted core | met |
| model_gain (dB) | model.gain_error_db | at most 1.5 | 0.166 | 0.3245 | 0.1913 | one run | model against extracted core | met |
| correlator_failures | correlator.failures | at most 0 | 0 |  |  | one run | correlator RTL in Icarus | met |
| correlator_setup_slow (ns) | correlator_flow.setup_slack_slow_ns | at least 0 | 8.435 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_hold_slow (ns) | correlator_flow.hold_slack_slow_ns | at least 0 | 0.223 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_setup_fast (ns) | correlator_flow.setup_slack_fast_ns | at least 0 | 9.347 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_hold_fast (ns) | correlator_flow.hold_slack_fast_ns | at least 0 | 0.064 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_route_drc | correlator_flow.route_drc_violations | at most 0 | 0 |  |  | one run | routed correlator, OpenROAD flow | met |
| gain_mismatch (dB) | ac.gain_db | at least 66 |  | 69.39 | 67.4 | 30 mismatch samples at 0 and 70 C | extracted core | met |
| band_low_mismatch (kHz) | ac.f_low_khz | at most 3 |  | 1.316 | 2.195 | 30 mismatch samples at 0 and 70 C | extracted core | met |
| model_chain_gain (dB) | model.gain_db | at least 66 | 73.15 | 74.79 | 69.42 | one run | model from extracted blocks | met |
| supply_rejection (dB) | psr.psr_db | at least 30 | 38.29 | 36.67 | 39.78 | one run | extracted core | met |
| power_front_end (uW) | power.power_uw | at most 10.5 | 9.858 |  |  | one run | extracted core | met |
| correlator_gating_hold_slow (ns) | correlator_flow.gating_hold_slack_slow_ns | at least 0 | 0.227 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_gating_hold_fast (ns) | correlator_flow.gating_hold_slack_fast_ns | at least 0 | 0.064 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_electrical_slow | correlator_flow.electrical_violations_slow | at most 0 | 0 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_electrical_fast | correlator_flow.electrical_violations_fast | at most 0 | 0 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_klayout_drc | correlator_flow.klayout_drc_violations | at most 0 | 0 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_power (uW) | correlator_flow.power_total_uw | at most 1.5 | 1.49 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_power_method | correlator_flow.power_method_ratio | 0.8 to 1.3 | 1.132 |  |  | one run | routed correlator, OpenROAD flow | met |
| correlator_area (um2) | correlator_flow.die_area_um2 | at most 42000 | 3.974e+04 |  |  | one run | routed correlator, OpenROAD flow | met |

<!-- end of rows -->

The sensitivity is an estimate from .noise, because ngspice devices make no noise in a transient. It is 6.2 times the rms noise at sl from 100 Hz to 1 MHz, referred back to det by the 10 kHz chain gain and divided by the detector responsivity from a short tone.

The start-up figures are for a host current that flows before the supply ramps. The startup bench starts its transient from an operating point with the supply at 0 V, in which the host current already flows and the bias tree's gate-line filter is already charged. A host current that ramps up with the supply settles later.

## Power by block

<!-- power: written by doc/datasheet_tables.py -->

Idle supply power in uW from `signoff sim datasheet/datasheet.toml power_blocks` on commit cf533bb. This deck places the drawn leaf cells (extracted) with the slicer and the bias tree from their schematics, each on its own supply ammeter, and not the drawn core. The share is at typ.

| Block | Cell | typ | slow | fast | Share |
|---|---|---|---|---|---|
| Detector | detector | 2.433 | 1.972 | 3.016 | 24.7% |
| Gain stage 1 | gain_stage | 1.568 | 1.286 | 1.901 | 15.9% |
| Gain stage 2 | gain_stage | 1.556 | 1.280 | 1.881 | 15.8% |
| Gain stage 3 | gain_stage | 1.556 | 1.280 | 1.881 | 15.8% |
| Servo 1 | servo | 0.009 | 0.007 | 0.010 | 0.1% |
| Servo 2 | servo | 0.009 | 0.007 | 0.010 | 0.1% |
| Servo 3 | servo | 0.009 | 0.007 | 0.010 | 0.1% |
| Slicer | slicer | 0.331 | 0.271 | 0.411 | 3.4% |
| Bias tree, 100 nA host current included | bias | 2.388 | 1.976 | 2.876 | 24.2% |
| Sum of the blocks | | 9.858 | 8.087 | 11.998 | 100% |
| Supply source | | 9.858 | 8.087 | 11.998 | |

The power bench on the drawn core gives 9.858 uW at typ in the clean-clone CI run of commit 8fbe843 on 2026-12-25, pinned to two cores, and the sum of the blocks differs from it by +0.00%.

<!-- end of power -->

The detector and the bias tree take about half of the supply, and each gain stage about a sixth. A servo draws only its 7 nA tail. The power row is judged at typ alone, so note that the fast corner comes within 0.2 uW of the 12 uW limit, and the crossing with fast MOS and slow passives at 1.32 V and 70 C draws 11.8 uW (doc/crossings.md).

## Noise

The noise figures below come from the sens bench of the clean-clone CI run of commit c79b623 on 2026-12-24, on the extracted core. The responsivity is about 7% above the earlier runs' figures, because the tone now takes trapezoidal steps, where Gear's damping had read the detector step low (design notes, Carrier integration).

| Figure | typ | slow | fast | Unit |
|---|---|---|---|---|
| rms noise at sl, 100 Hz to 1 MHz | 192.4 | 220.4 | 143.1 | mV |
| the same, referred to det | 41.5 | 38.7 | 47.3 | uV |
| chain gain at 10 kHz | 4634 | 5700 | 3024 | V/V |
| detector responsivity | 52.0 | 58.9 | 44.0 | kV/W |
| rest offset of sl above vth (X) | 24.3 | 24.2 | 26.1 | mV |
| sensitivity estimate | -53.1 | -53.9 | -51.8 | dBm |

The contributors are split by datasheet/noise_split.sp, a .noise run at sl with each device's part, whose post script adds each device's generators into white, flicker and gate-current noise. Run on the schematic at typ with `signoff sim datasheet/datasheet.toml noise_split --corner typ --schematic` on commit b094db7, it gives 203 mV at sl in all (192 mV on the extracted core). The largest shares were these:

| Device | Share | White | Flicker | Gate current |
|---|---|---|---|---|
| bias XMp2, the vbd reference diode | 20.8% | 11.6% | 5.0% | 4.3% |
| detector XMd, the detector device | 20.1% | 7.9% | 9.3% | 2.9% |
| stage 1 M1 | 13.5% | 7.8% | 2.9% | 2.7% |
| detector XRb, the 40 kohm gate resistor | 12.9% | 12.9% | | |
| stage 1 M2 | 12.7% | 9.4% | 1.2% | 2.1% |
| bias XMn2, the vbd mirror | 9.0% | 6.3% | 0.2% | 2.4% |
| detector XMl, the diode load | 6.3% | 3.7% | 1.4% | 1.3% |
| stage 1 M4's resistor | 1.2% | 1.2% | | |
| bias gate line filter, four rhigh segments | 1.8% | 1.8% | | |

The host input diode, which carried a third of the noise before, no longer appears. The NMOS mirror gate line from ibias carries an 18 Mohm and 22 pF filter with its pole near 400 Hz, so the noise of the host diode and of your bias current stays out of the band. What is left is the shot and channel noise of the devices that carry the detector's and stage 1's own bias. doc/design-notes.md keeps the attempts that got here.

Note that the raw wake bit is not quiet at rest. The rest offset X is about a tenth of the rms noise at sl, so the bit toggles on noise without a carrier. The correlator that follows must reject these false wakes.

## Supply rejection

Ripple on vdd reaches sl through the detector and the stages. The psr bench (benches/psr.sp) drives vdd with an ac source while the port sits in 50 ohm, and divides the ripple at sl by the chain gain from det at each frequency, so the figure is the rejection referred to det. The shunt coil of the match returns to vdd, which holds the far side of the detector's coupling cap at vdd at baseband, so the detector's gate follows its source (see RF input).

![Supply rejection against frequency](psr.png)

| Figure | typ | slow | fast | Unit |
|---|---|---|---|---|
| least rejection, 1 to 200 kHz | 38.3 | 36.7 | 39.8 | dB |
| at 1 kHz | 39.4 | 37.2 | 41.4 | dB |
| at 10 kHz | 38.3 | 36.7 | 39.8 | dB |
| at 100 kHz | 39.0 | 37.4 | 40.3 | dB |
| det's own ripple at 100 kHz, below the supply | 36.1 | 35.1 | 36.8 | dB |

The plot and the table come from `python3 doc/plot_psr.py` on commit b094db7, on the extracted core with the match, the slicer and the bias tree from their schematics. The rejection is nearly flat over the band. It is set by the vbd reference and the detector's own output conductance. With det held by a large capacitor, the stages' own ripple referred to det is 36 dB or more at every corner (a scratch run at 1, 10, 100 and 200 kHz on the circuit before the vbd reference was widened), so the two paths are of the same size. Supply ripple of 1 mV at 100 kHz therefore appears as about 10 to 15 uV at det, a quarter to a third of the rms noise there. The project row holds at least 30 dB at every corner. A shunt coil returned to ground gives 7 dB at typ, worst at 200 kHz.

## Wake and recovery

The wake bench sends one 100 kbps Manchester bit from the operating point, a 5 us mark then a 5 us space of the 2.4 GHz carrier with 50 ns edges. The delay runs from the middle of the rising edge to wake high, and the recovery from the middle of the falling edge to wake low.

| Input | Corner | Delay (us) | Recovery (us) | Detector step (mV) | Run |
|---|---|---|---|---|---|
| -40 dBm | typ | 0.223 | 2.47 | 5.06 | wake bench, CI run of commit c79b623, extracted core |
| -40 dBm | slow | 0.234 | 2.71 | 5.77 | wake bench, CI run of commit c79b623, extracted core |
| -40 dBm | fast | 0.235 | 2.24 | 4.29 | wake bench, CI run of commit c79b623, extracted core |
| -20 dBm | typ | 0.152 | 2.89 | 167 | wake bench at -20 dBm, `signoff sim` on commit cbf96a8 with Gear steps (doc/crossings.md), extracted core |
| -20 dBm | slow | 0.166 | 3.38 | 171 | as above |
| -20 dBm | fast | 0.154 | 2.41 | 164 | as above |

At -20 dBm stage 1's output falls 180 to 280 mV below rest and a2 rises 320 to 425 mV, so the chain recovers more slowly than at -40 dBm, and at slow it takes 3.4 us. Wake is still low well before the end of the 5 us space at every corner. Stage 2 sets the recovery: while a1 sits at its clamp, stage 2's M1 is off and a2 rises with nothing to hold it. The detector's gate returns to rest within the space, and 3 us after a -20 dBm mark det lies within 10 uV of its rest level.

![Wake bench at slow](wake_slow.png)

The plot is drawn by doc/plot_wake.py from the wake_slow bench of datasheet/datasheet.toml at slow on the extracted core, with the match, the slicer and the bias tree from their schematics. The bench has the stimulus of benches/wake.sp and samples wake, sl, vth and det every 10 ns. The shaded span is the mark, and the dotted line marks wake low. The run was made with this deck, on trapezoidal steps, on the circuit of commit c79b623, and gives a delay of 0.234 us and a recovery of 2.68 us. The wake bench of the CI run gives 0.234 us and 2.71 us at slow, with steps of up to 2 ns in the space where this deck holds them to 20 ps.

After the mark, sl does not stop at its rest level. It climbs past vth and ends the space 175 mV above it (24 mV at rest), and is still settling. A mark that follows within the space must therefore pull sl farther than from rest before wake rises. The bench was not run on a second mark.

## Wake-pattern correlator

The correlator (rtl/wake_correlator.sv) turns the raw wake bit into a wake interrupt. A two-flop synchroniser brings the bit onto your clock, and a second one takes it on the falling clock edge. The chip tracker samples the bit four times a chip, with a half sample between each two samples, so it places every rising edge within half a sample and restarts the chip there. A rise counts only when the later half sample of its tick is high, so a noise pulse seen by one half sample alone does not restart the chip. It decides each chip on the half sample three samples after the one that saw the rise, 3 to 3.5 samples into the chip. A rise seen only on the half sample after a chip's third sample, 1.5 to 2.5 samples into the chip, closes that chip as a space before the next one starts. Rising edges set the timing because the slicer gives them within 0.25 us of a mark's start at 100 kbps and within 0.81 us at 10 kbps, while the bit falls up to 3.4 us after a mark ends at -20 dBm, so a space reads low only late in its chip. With the clock within 2%, a mark is read as a mark while the raw bit stays high for 3.57 samples after its rise (4.46 us at 100 kbps), the second chip of a double mark for 7.65 samples, and a space after a single mark is read as a space when the bit falls within 6.86 samples of the rise (3.74 us after the mark's end at 100 kbps). Each decided chip goes into a 64-chip window, kept as two 32-chip banks that take the chips in turn, each on its own gated clock. When a chip leaves the window within `tolerance` chips of `pattern`, wake_irq is asserted as the next chip is taken in, one chip later. A running count of the window's transitions rules a match out when it differs from the pattern's by more than twice the tolerance, because one chip error moves it by two at most. The distance count then stands still, which is what keeps the block within its power at rest. The first mark of a packet restarts the chip timing, so the tracker needs no preamble to find the chips.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | always-on clock from the host, four samples a chip at rate 0 |
| rst_n | input | 1 | reset, asserted low asynchronously, released on the second clock edge |
| wake | input | 1 | raw wake bit of the front end, asynchronous |
| pattern | input | 64 | chip pattern, pattern[63] received first, a mark is 1 |
| tolerance | input | 7 | chip errors allowed in a match |
| rate | input | 4 | the bit is sampled every rate + 1 clocks |
| wake_clear | input | 1 | clears wake_irq on a clock edge, synchronous to clk |
| wake_irq | output | 1 | asserted one chip after a match and held until wake_clear or reset |

The clock must run at four times the chip rate times rate + 1, within 2% (800 kHz at rate 0 for 100 kbps, 80 kHz at rate 0 or 800 kHz at rate 9 for 10 kbps). At rate 0 the falling edge takes the half samples, so the figures above assume a duty cycle of 50%, and a duty cycle of d moves the decision by d - 50% of a sample. At rate 1 or more the half sample is taken halfway through the count. pattern, tolerance and rate are static settings from the host in the clk domain. A new tolerance is used from the next chip, and a new rate from the next sample, even in the middle of a count. A new pattern is used from the next chip as well. Its transition count is read on the next chip of bank a that the transition test holds, so for at most two chips after a change the old count can hold back a match. The testbench sends a packet of a new pattern at once after a change, and it raises wake_irq. After a reset the correlator must decide 64 chips before wake_irq can be asserted. A match on the same clock edge as wake_clear keeps wake_irq asserted, so no wake is lost to a clear. The length of the history is a parameter (CHIPS, 32 or 64), and the figures here are for the shipped 64.

The shipped pattern is 64'h999a_6a9a_5965_6a56, the 32-bit word 0xab7b2471 in Manchester chips (1 as mark then space). Shifted against itself with rest or a second copy on either side, it differs in at least 28 chips, so a partly received packet never matches at any tolerance up to 27. The shipped tolerance is 6. For equiprobable and independent chips, a window lies within t chips of the pattern with probability P(t) = sum over k from 0 to t of C(64, k) / 2^64, and the correlator tests once a chip:

| Tolerance | P(t) | False matches at 200,000 tests a second |
|---|---|---|
| 4 | 3.7e-14 | one in 38,000 hours |
| 6 (shipped) | 4.5e-12 | one in 310 hours |
| 8 | 2.8e-10 | one in 5 hours |

The raw bit at rest is neither equiprobable nor independent from chip to chip, so these rates are the arithmetic for random chips and not yet the false-wake rate of the IP. The testbench's random streams check the arithmetic itself (below).

Timing was checked in the testbench (benches/correlator_tb.sv, the correlator bench of `signoff run signoff/bilowa.toml`, in Icarus on the RTL) with the raw bit's delays typed in from transistor runs. At 100 kbps they come from the wake bench at each corner and from the -20 dBm crossing. At 10 kbps they come from `make packet-10k`, which sends the shipped pattern through the extracted receiver with det driven by the current step of a -45 dBm tone, and every mark is sent at its shortest (rise 0.72 to 0.81 us, fall 0.55 to 0.69 us after the mark's end). The bench sends the pattern at 16 sample phases and the three corners' delays, with 0 to 12 chip errors at tolerances 0 to 12 and one error more, with the clock 2% slow and 2% fast at eight phases and four delay sets, across resets in the middle of a pattern, across rate changes between 100, 50 and 10 kbps, and across changes of pattern and tolerance. At 64 chips it also sends 10 kbps packets at 64 phases of a sample, at rate 9 on 800 kHz and at rate 0 on 80 kHz, with the clock nominal and 2% off either way, at each corner's 10 kbps delays. Every clean packet must raise wake_irq within three chips of its end and be read without a chip error. It checks that wake_irq is never unknown once reset is asserted. In the clean-clone CI run of commit 8fbe843, pinned to two cores, every one of its 4,086 checks at 64 chips and 585 at 32 chips passed, and wake_irq rose at most 1.75 chips after a packet's end. The planted fault tests/faults/tolerance_off_by_one.patch fails it.

| Random-stream check, 100,000 random chips | Found | Expected |
|---|---|---|
| 64 chips, tolerance 19 | 70 | 78.1 |
| 64 chips, tolerance 21 | 415 | 407.1 |
| 64 chips, tolerance 6 | 0 | 0.0 |
| 32 chips, tolerance 6 | 29 | 26.7 |
| 32 chips, tolerance 7 | 105 | 105.1 |

The testbench fails a count that lies more than 4 sqrt(E) + 2 from its expectation E.

The correlator does not yet read every packet near the sensitivity. On the chain model, 600 packets a power after 5 ms at rest at typ and slow, it missed 0 to 7 packets at each power from -47 to -44 dBm (`make missed-wake`, doc/sweeps.md, Missed wakes through the correlator). With a preamble of 16 Manchester ones ahead of the pattern it missed none from -48 dBm up at typ and from -49 dBm up at slow. 600 packets without a miss still leave an upper bound of 6.1e-3 on the missed rate. These are model figures, with their bounds in doc/sweeps.md.

### Power and area

The block is placed and routed by the OpenROAD flow in flow/ on the kit's standard cells (`make correlator-flow`, the correlator_flow bench). The figures below come from the flow bench in the clean-clone CI run of commit 8fbe843, on the routed netlist with parasitics extracted by the flow's RCX rules. Timing is judged at each corner with that corner's Liberty alone, with a 5% derate on cells and nets. Power is taken at the typical corner at 800 kHz, with the activity of a 2 ms gate-level simulation of an idle stream. The stream is a random telegraph of about 200,000 raw-bit toggles a second, with the routed netlist's typical delays.

| Figure | Value | Row |
|---|---|---|
| setup slack, slow / fast | 8.44 / 9.35 ns | at least 0 |
| hold slack, slow / fast | 0.223 / 0.064 ns | at least 0 |
| detailed-route DRC and KLayout DRC violations | 0 and 0 | 0 |
| standard-cell area | 19,543 um2 | |
| die area | 39,744 um2 | at most 42,000 um2 |
| power at 800 kHz, idle stream | 1.49 uW | at most 1.5 uW |

Of the 1.49 uW, registers take 0.80 uW, logic 0.32 uW and the clock tree 0.37 uW. Leakage is 0.25 uW of these. The host clock's tree has four leaf buffers for its 15 sinks, where the block before the falling-edge sample had two for 14 (doc/design-notes.md, Chip timing at 10 kbps). With the front end's 9.9 uW, the receiver and correlator together draw about 11.3 uW at typ, within the 12 uW of the power row. The setup slack is set by the 10 ns bound on the asynchronous inputs, and clock-to-clock paths have about 970 ns of slack.

Power is read from a copy of the kit's typical Liberty, made by flow/liberty_defaults.py. In the kit's file a register's clock pin has state-dependent internal power groups and a default group. Liberty uses the default only for states that no other group covers, but OpenSTA adds it to them, so a register with its data still reads 54 fJ a cycle instead of 22 fJ. The copy gives each default group the complement of its pin's conditions, and changes nothing else. The same register in the kit's transistor netlist takes 19.7 fJ a cycle in ngspice (flow/flop_energy.sp). The correlator_power_method row holds the copy's figure within 0.8 to 1.3 times that, and it reads 1.13. With the kit's file as it is, OpenSTA gives 2.09 uW for the block.

The power at rest depends on how often random chips pass the transition test. In the idle stream the test holds the count on most chips. A raw bit with many more transitions at rest than this stream has would let the count run more often, and the block would draw more than the figure above. The count ran on every chip in the first flow run (commit 755f705), where its logic took about 1.3 uW. The same holds for a tolerance of 32 or more, which the test can never rule out.

![Routed wake correlator](correlator_layout.png)

The picture is drawn by flow/layout_png.py (`make correlator-plot`) from the GDS of the flow run.

## RF input

The match is a 5 pF DC block at the pad, then a shunt coil to vdd and a series coil to the detector's coupling cap. Both coils are off chip. In the netlist each is an ideal inductor with a series resistor that gives a Q of 15 at 2.4 GHz, so the loss is right only near the carrier. No self-resonance is modelled, and the match assumes coils whose self-resonance lies well above 2.4 GHz.

The shunt coil must return to the same vdd that supplies the IP, decoupled beside its vdd pin. It holds rf, and with it the far side of the coupling cap, at vdd at baseband, so the detector's gate follows its source on supply ripple (see Supply rejection). A shunt coil to ground leaves supply ripple at 100 kHz only about 12 dB below the detector's output.

| Element | Value | Series R | Q at 2.4 GHz | Where |
|---|---|---|---|---|
| Cblk, DC block at rfin | 5 pF (57.7 um square MIM), 33 fF bottom plate on the pad side | | | on chip |
| Lsh, shunt coil from Cblk to vdd | 2.7 nH | 2.71 ohm | 15 | off chip |
| Lser, series coil from Cblk to rf | 23.8 nH | 23.93 ohm | 15 | off chip |
| bond pad | 60 fF estimate | | | on chip |
| wire load on rf | 20 fF estimate | | | on chip |

The series coil is just short of resonating the 152 fF input of the extracted core, and the shunt coil cancels the capacitive rest of the series arm. The coils were sized on the extracted core with `python3 sizing/match.py --detector build/extracted/core.spice`, and the series coil was then raised by 0.4 nH, which centres the s11 bench's minimum at 2.40 GHz. If your coils differ in value, Q or self-resonance, resize them the same way.

![S11 against frequency](s11.png)

| Corner | S11 at 2.4 GHz (dB) | Least S11 | Band below -8 dB (GHz) |
|---|---|---|---|
| typ | -20.0 | -41.6 dB at 2.380 GHz | 2.296 to 2.464 |
| slow | -26.2 | -46.8 dB at 2.390 GHz | 2.308 to 2.472 |
| fast | -17.7 | -32.9 dB at 2.374 GHz | 2.286 to 2.460 |

The plot and the table come from the s11_sweep bench of datasheet/datasheet.toml on commit b094db7 (doc/plot_s11.py), on the extracted core with the match from its schematic. The series coil was centred at 2.40 GHz before the vbd reference was widened to 18 um, which raised the detector's current and its gate capacitance and moved the minimum 10 to 26 MHz lower. The coils were not resized after that, and S11 at 2.4 GHz stays at -17.7 dB or lower.

## Chain gain

![Chain gain at the three corners](chain_gain.png)

The plot is drawn by doc/plot_gain.py (`make plots`) from the ac bench at each corner on the extracted core, as the ratio v(sl)/v(det). The dotted lines mark the 66 dB gain row and the 3 kHz and 120 kHz band rows.

## Area

<!-- area: written by doc/datasheet_tables.py -->

Drawn areas from the cell configurations' reports in the clean-clone CI run of commit 8fbe843 on 2026-12-25, pinned to two cores. The device estimate counts MIM caps and rhigh at w times l and every MOS at w times l plus 10 um2, with 10 um2 on each resistor as well.

| Cell | Drawn (um2) | In the core | Device estimate (um2) | Drawn over estimate |
|---|---|---|---|---|
| detector | 8560 | 1 | 4102 | 2.09 |
| gain_stage | 886 | 3 | 293 | 3.02 |
| servo | 35299 | 3 | 30167 | 1.17 |
| core | 153907 | | 117115 in its leaf cells | 1.31 over its leaf cells |

The bias tree and the slicer are not drawn. Their estimate is the device area times a routing factor of 2, which lies between the drawn servo and detector above once the core's own overhead is added.

| Cell | MIM (um2) | MOS (um2) | rhigh (um2) | Devices | Estimate (um2) |
|---|---|---|---|---|---|
| bias | 39304 | 838 | 6880 | 23 | 94044 |
| slicer | 900 | 360 | 0 | 23 | 2520 |

| Whole core | Area |
|---|---|
| drawn core | 153907 um2 |
| drawn core, bias tree and slicer | 250471 um2 (0.250 mm2), estimate |

<!-- end of area -->

The match's 5 pF DC-block cap (3329 um2 of MIM) and the bond pad are not in these figures.

![Drawn core](core.png)

The picture is drawn from build/layout/core.gds by doc/plot_core.py. The three servos and the detector sit in a 2 x 2 grid, and the three stages are stacked beside the detector. Every port is brought to the left edge.

## Behavioural model

The Verilog-A model in model/ has one module for the detector, one for a gain stage with its servo and one for the slicer. Its input is the available carrier power in watts, so you can simulate long bit streams without a carrier. The model bench fits it at each corner to block runs of the same extracted cells and schematics that the other benches use, and compares its chain gain at 10 kHz with the transistors' (rows model_gain and model_chain_gain in the table above). The README describes the block runs.

The model agrees with the transistors on gain and band. It is less exact elsewhere, and you should read its other figures with that in mind:

| Figure at typ | Model | Transistors |
|---|---|---|
| rms noise at sl, 100 Hz to 1 MHz | 291 mV | 247 mV |
| sensitivity estimate from .noise | -50.7 dBm | -51.5 dBm |
| recovery after a -40 dBm mark | 3.7 us | 2.48 us |

The model figures come from the nominal typ run of `make model-samples` on commit 0b5f9c6, and the transistor figures from the sens and wake benches in the clean-clone CI run of commit 3fb6a23. The model recovers more slowly because its stage output falls at a fitted fixed rate, where the transistor stage falls fast at first while its diode load is in strong inversion. doc/design-notes.md has the details.

## Bit-error rate and sensitivity

On the model with seeded noise, 100 kbps Manchester meets a bit-error rate of 1e-3 at -48 dBm in the nominal runs at typ and slow. Over 30 mismatch samples the worst needs -46 dBm at typ and -48 dBm at slow. No run makes an error from -46 dBm upwards. The figures are on a 2 dB grid with 1000 bits a point and err high. Beside them, the sensitivity row's .noise estimate on the extracted core is -51.5 dBm at typ and -52.5 dBm at slow, so the estimate is 2 to 5 dB optimistic against counted errors. doc/sweeps.md records the runs.

![Bit-error rate against input power](ber.png)

## Idle false-wake rate

With no carrier, the raw wake bit toggles about 197,000 times a second at typ and 176,000 at slow (model, `make false-wake`, 20 ms of model time, doc/sweeps.md). The rms noise at sl is about ten times the rest offset X, so the raw bit cannot be used as a wake signal on its own. The correlator rejects these toggles. In 20 ms at rest on the model with seeded noise, co-simulated with the correlator's RTL (`make cosim`, doc/sweeps.md), wake_irq stayed low at typ and slow, and the history never came closer to the shipped pattern than 21 chips. A false-wake rate with its bound is not yet given.

## 10 kbps

At 10 kbps and -45 dBm without noise (model, `make low-rate`), a 100 us space after 2 ms of marks reads correctly at typ and in all 30 mismatch samples at slow. At typ the first data chip that continues the 2 ms mark reads as a space, so one bit is lost after a long carrier. At slow every chip of every sample reads correctly. doc/sweeps.md records the runs.

## Regenerating this datasheet

Run these from the project's root, with build/venv/bin first on PATH (the Makefile does this for its own targets). The wake plot's simulation takes about 35 minutes on one core, and `--reuse` redraws it from the last run.

```
signoff sim datasheet/datasheet.toml power_blocks --samples 0 --out build/datasheet/power
python3 doc/datasheet_tables.py --values CI_RUN/bilowa/spec/values.csv --reports CI_RUN \
    --run "the clean-clone CI run of commit 3fb6a23 on 2026-12-23" --power build/datasheet/power
python3 doc/plot_s11.py
python3 doc/plot_psr.py
signoff sim datasheet/datasheet.toml noise_split --corner typ --schematic
python3 doc/plot_wake.py
make model-samples ber false-wake low-rate
python3 doc/plot_ber.py
```

CI_RUN is the build/signoff folder of a CI run (`CI=true bash .ci/run`).
