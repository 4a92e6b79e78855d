Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the
specification added three cases (C1 to C3). The first circuit was then read as netlists
with one saved wake waveform (V1 to V7), and the plan for the drawn core and the model
once more (P1 to P5). The drawn core, the model and the sweeps were read next (W1 to W10),
and the plan that answers them once more (Q1 to Q5). The noise and supply-rejection step
was then read, with a clean clone run on a slower machine of this kind (S1 to S8), and the
plan for the RF pin and the tunable match once more (T1 to T5). Two faults found after the
correlator landed close the table (L1 and L2). Each finding below is kept
with the run or test that covers it. The runs named are rows of
``signoff run signoff/bilowa.toml`` unless stated, and they simulate the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A PMOS injection device from vdd needs its gate near 0.9 V, above the PMOS-input
       servo's output range, so the servo rails and every stage sits off vref.
     - serious
     - M4 is an NMOS sink from the stage output to vss, and M2 carries
       Is (1 + 1/A0 + k). vs rests near vref less nUT ln(1/k).
     - offset bench (vs1..vs3 and their margins to the OTA limits, every sample),
       startup and loop rows at every corner
   * - R2
     - At -40 dBm a diode-load stage leaves its 2 mV linear range, its output falls to
       vss and climbs back on Is/A0 alone, so wake stays high through the 5 us space.
     - serious
     - A follower clamp M5 on every stage output (gate vcl, one replica gate above
       vref) limits the fall, and the stage pole sits near 600 kHz with its real load.
       The clamp is kept weak because its rest current costs gain. The later repairs
       are V1, V2 and V4.
     - wake rows at every corner, which also print recovery_us
   * - R3
     - Noise at sl is several times X, so the raw wake bit toggles at rest.
     - serious
     - Stated plainly. The sens bench prints noise_sl_mv and x_over_noise. Within the
       locked rows and 12 uW the raw bit cannot be made quiet at rest, and the
       wake-pattern correlator is the later answer. On the model with seeded noise the
       raw bit toggles about 197,000 times a second at rest at typ and 176,000 at slow.
     - sens bench (sensitivity row and its printed noise figures), ``make false-wake``
       (doc/sweeps.md)
   * - R4
     - S11 misses -8 dB at the cap_cmim corners when cap_cmim sets the resonance.
     - serious
     - The resonance is set by the coils and the detector input. cap_cmim appears only
       as a 5 pF DC block at the pad and as the 5 pF coupling cap, whose bottom
       plate faces rf, so the cap corners barely move S11. The pad carries a 60 fF
       estimate, and the coils are tuned on the extracted core (sizing/match.py).
     - s11 row at every corner
   * - R5
     - A wide Cint / I_tail window puts the lower band edge above 3 kHz, and mismatch
       moves f_hp further.
     - serious
     - Cint is 45 pF on a 7 nA tail, and M4's 300 kohm degeneration divides the loop
       gain by about four (P3), which puts the lower edge near 1.1 to 1.6 kHz.
     - band_low row at every corner, band_low_mismatch over the samples
   * - R6
     - The CI run passes 30 minutes.
     - moderate
     - Faults aim at the ac bench, and a clean-clone run is timed.
     - doc/ci-time.md
   * - C1
     - At 10 kbps three highpasses turn a 100 us space after a long run of marks into a
       mark once f_hp passes about 1.1 kHz.
     - serious
     - Run on the model at -45 dBm without noise (``make low-rate``). A 100 us space
       after 2 ms of marks is read correctly at typ and in all 30 samples at slow. At
       typ the first chip of data that continues the 2 ms mark is read as a space, so
       one bit of twenty is lost there. The case stays open at typ.
     - ``make low-rate`` (doc/sweeps.md)
   * - C2
     - A mismatch sample can saturate stage 1 while the last servo recentres sl, so the
       offset row passes on a deaf receiver.
     - serious
     - The project adds the row gain_mismatch: the 10 kHz chain gain over the same 30
       seeds at the slow and fast corners, 0 and 70 C.
     - gain_mismatch row
   * - C3
     - No assembled core is drawn, so rows required after extraction are judged on
       schematics, and 40 fF of unextracted wiring at rf would detune the match.
     - serious
     - The core (detector and three amplifiers) is drawn and extracted, and every bench
       simulates it. The coils are tuned on its extraction.
     - signoff/core.toml (DRC, LVS, core_gain), s11 row on the extracted core
   * - V1
     - At slow a -40 dBm mark drives a2 from 335 mV to 812 mV (M3 in strong inversion)
       and sl to 15 mV, and stage 3 cannot leave saturation until a2 is back.
     - serious
     - M3 is a stack of seven unit fingers, M1 and M3 are 4 um long, so the stage pole
       rose and the recovery shortened. Stage 1's falling output stays near 3 nUT
       (a1 falls 47 to 85 mV over the corners). The rising output and sl still swing
       more than 3 nUT (a2 up 295 to 317 mV, sl down 185 to 291 mV). A PMOS upper
       clamp was tried and cannot be biased, because vref sits below one PMOS
       threshold. The recovery meets its budget regardless (V4). Figures from the
       clean-clone CI run of commit 9c0a6ea.
     - wake bench at every corner, which prints a1, a2 and sl extremes
   * - V2
     - det is still 40 uV high 3.5 us after the mark, which is 0.6 mV at a1.
     - serious
     - The gate's mean moves about 0.5 mV during a mark through the gate's nonlinear
       capacitance. The bias path now returns that charge in about 0.4 us: Cc is 5 pF,
       Rb 40 kohm, the vbd diode runs at 1 uA, and vbd carries no cap. det is within
       0.5 uV of rest 3 us after the mark at typ and slow (wake bench with signoff sim
       after Rb went from 20 to 40 kohm).
     - wake bench (det_tail_uv) at every corner
   * - V3
     - The chain gain spreads from 66.3 dB (fast) to 76.7 dB (slow), and gain_mismatch
       never visits fast.
     - serious
     - The load is a ratio of like fingers. The servo tail is 7 nA with a four-high
       mirror, so the fast-corner servo offset fell from 3.8 mV to 0.9 mV. The
       injection is scaled in transconductance (P3). The gain is 69.4 dB at fast and
       75.1 dB at slow (spread 5.8 dB), and 67.8 dB at the worst fast sample, which is
       above the row but below the 68 dB aim. Over the samples the spread is 7.8 dB,
       past the 6 dB aim (CI run of commit 9c0a6ea).
     - gain row, gain_mismatch at slow and fast, 0 and 70 C
   * - V4
     - A 5 us mark gives a wake pulse of 8.7 to 10 us.
     - serious
     - The repairs of V1 to V3 bring recovery_us to 2.27 us at fast, 2.48 us at typ
       and 2.67 us at slow (CI run of commit 9c0a6ea). At -20 dBm it is 2.89, 3.38 and
       2.41 us at typ, slow and fast (doc/crossings.md), past the 3 us aim at slow.
     - wake bench (recovery_us) at every corner, make crossings (wake_strong)
   * - V5
     - Noise at det is three times its budget, and bias lines carry most of it.
     - moderate
     - Stage 1's source bias has its own RC, now with 20 pF. The NMOS mirror gate line
       carries an 18 Mohm and 22 pF filter, which takes the host input diode out of the
       band (W4). The vbd diode and the detector lead the noise now.
     - sens bench, per-device summary in the design notes
   * - V6
     - The slicer's 30 um mirror and 40 um starve device lie past the 10 um model range.
     - moderate
     - Both are stacks of 10 um devices, and the tail has three 70 nA units, the
       current that vbc carries.
     - offset and wake rows, startup bench
   * - V7
     - CI grows past its aim once cells are extracted.
     - moderate
     - The carrier benches are timed in doc/ci-time.md. Under the carrier the step is set
       by its truncation error, so only the rests and spaces gain from a larger step
       limit (W6).
     - doc/ci-time.md
   * - P1
     - A fault patched into a drawn cell's netlist changes nothing that is simulated.
     - serious
     - The servo swap patches both ip/servo.sp and layout/servo.tcl, with
       ``build = "make layout"``. The model fault halves the detector reference in the
       bias tree, which stays schematic. The layout fault removes a via in the servo
       mirror.
     - faults check of signoff/bilowa.toml (gain and model_chain_gain rows) and
       signoff/servo.toml (lvs)
   * - P2
     - Leaf extraction alone leaves rf and the chain wiring as estimates.
     - serious
     - The core cell places and wires the drawn cells and brings rf to its edge (1.2 fF
       of rf wiring). Cc's bottom plate faces rf, and the coils are tuned on the
       extracted core.
     - signoff/core.toml, s11 row
   * - P3
     - Scaling the injection by current range takes away the servo's correction range.
     - serious
     - M4 carries 300 kohm of rhigh at its source, which cuts its transconductance
       about four times. Within the OTA's output range (up to the tail less 4 UT) it
       sinks up to 0.7 Is at typ and more at fast, but only about 0.58 Is at slow and
       0 C (0.49 uA at 0.57 V, DC sweep of M4 and its resistor), which misses the aim
       there. The 60 slow samples still keep every servo 55 mV or more inside its range.
     - offset bench (servo margins over 60 samples at slow)
   * - P4
     - Extracted fingers double the device count, and CI time with it.
     - serious
     - The extracted core holds 83 devices. The carrier benches are timed in
       doc/ci-time.md.
     - doc/ci-time.md
   * - P5
     - The lower band edge is never judged over mismatch, and the 10 kbps case only at
       nominal.
     - serious
     - The project row band_low_mismatch holds f_low at 3 kHz or less over the samples
       at slow and fast, 0 and 70 C. The 10 kbps run covers the 30 samples at slow on
       the model and picks the worst with worst(). Every sample reads all its chips.
     - band_low_mismatch row, ``make low-rate`` (doc/sweeps.md)
   * - W1
     - ``make crossings`` made its -20 dBm deck by replacing only the first amplitude, so
       the envelope ramped from -20 to -40 dBm during the mark, and the 2.42 us quoted
       for -20 dBm was the -40 dBm recovery again.
     - serious
     - The deck is written with every amplitude replaced, and the target fails when the
       old amplitude is left in it. The -20 dBm wake runs at typ, slow and fast are in
       doc/crossings.md. Wake falls within the space at every corner, but at slow the
       recovery passes the 3 us aim of V4 (V1 is still open).
     - ``make crossings`` (wake_strong at typ, slow and fast)
   * - W2
     - The model is judged on the gain that it was fitted to.
     - serious
     - Later step.
     - later step
   * - W3
     - The bit-error figures come from a one-sample erasure reader on 1000 bits.
     - serious
     - Later step.
     - later step
   * - W4
     - The bias tree carried two thirds of the noise, and the sensitivity estimate missed
       the -52 dBm stretch at typ and fast.
     - serious
     - An 18 Mohm and 22 pF filter on the NMOS mirror gate line takes the host diode out of
       the band. The vbd reference is 2 um long, stage 1's bias filter carries 20 pF, and
       the detector gate resistor is 40 kohm, which raised the responsivity. Four attempts
       and their figures are in the design notes. The estimate is -52.8, -53.6 and
       -51.5 dBm at typ, slow and fast in the CI run of commit b094db7, so the -53 dBm aim
       is missed at typ and fast and the -52 dBm stretch row at fast. The best figures
       reached, -53.3, -54.1 and -52.0 dBm, gave up 0.8 dB of gain at fast.
     - sens bench (sensitivity rows), datasheet/noise_split.sp
   * - W5
     - Supply ripple in the band reached det nearly unattenuated (7 dB of rejection at
       200 kHz, typ).
     - serious
     - The match's shunt coil returns to vdd behind a 5 pF DC block at the pad, so the
       coupling cap's far side follows vdd at baseband and the detector gate follows its
       source. The project row supply_rejection holds at least 30 dB from 1 to 200 kHz.
       Its fault returns the coil to vss.
     - supply_rejection row at every corner, tests/faults/shunt_coil_to_ground.patch
   * - W6
     - CI on two cores came close to its 120-minute limit.
     - serious
     - The wake and pattern benches take 2 ns steps at rest and in the spaces. The tone
       benches keep 20 ps, because there a larger limit saved little and moved the
       responsivity by up to 0.9%. doc/ci-time.md tables the carrier microseconds and the
       CPU time. A clean-clone run pinned to two cores still passed 90 minutes in the
       pattern bench. S8 takes up the budget.
     - doc/ci-time.md
   * - W7
     - The model's noise has the wrong shape.
     - moderate
     - Later step.
     - later step
   * - W8
     - The loop bench would pass an inverted loop, and the ac bench a dead chain.
     - moderate
     - The loop bench checks the loop's phase at 10 mHz and prints a margin of -180
       degrees for a loop that is positive there. The ac bench prints band edges that fail
       both rows when the peak gain is below 60 dB. Both were shown on planted cases in a
       scratch copy (servo inputs swapped, servo output inverted, stage 1's input tied to
       vss).
     - servo_stability, band_low and band_high rows
   * - W9
     - The servo mirror was not common centroid, and Cc's bottom plate sat on substrate
       tied on one side only. The drawing helpers were copied into four scripts.
     - moderate
     - The mirror is placed 1 2 2 1 1 2 2 1 with a dummy at each end, the amplifier rows
       sit in a strip beside Cint, and Cc has a tied shield and a ring of taps. The
       helpers are in layout/draw.tcl.
     - signoff/servo.toml and signoff/detector.toml (DRC, LVS, their rows), the LVS fault
   * - W10
     - The 10 kbps loss at typ was not listed, and the results tables were stale.
     - moderate
     - The loss stands in signoff/pending as low_rate_typ until a run with seeded noise
       reads every bit. The README and datasheet tables are written from the last
       clean-clone run.
     - signoff/pending, doc/results_table.py
   * - Q1
     - A correlator clocked at every sample phase costs more than the power left.
     - serious
     - Only the synchroniser, the chip tracker and the interrupt run on the sample clock.
       Each chip is decided once. The 64-chip window is two banks that take the chips in
       turn, each on a latch-and-AND gated clock, so a history register is clocked at half
       the chip rate. A running count of the window's transitions holds the distance count
       still whenever a match is ruled out. The prescaler and the fill count are gated too.
       Power is read from a copy of the typical Liberty that applies each default
       internal_power group only where Liberty does, because OpenSTA adds it to the
       state-dependent groups. The project rows power_front_end (10.5 uW) and
       correlator_power (1.5 uW at 800 kHz, idle-stream activity) split the 12 uW row.
       Closed with the flow bench of the CI run of commit 9fba35a (doc/ci-time.md), after
       two attempts that missed it (doc/design-notes.md, Correlator power).
     - power_front_end row; correlator_power and correlator_power_method rows of the
       correlator_flow bench; correlator_failures row (change of pattern and tolerance)
   * - Q2
     - One fixed sampling phase over 32 to 64 chips needs a host clock within 0.4 to 0.8%.
     - serious
     - The chip tracker restarts the chip at every rising edge of the raw bit, at most
       three chips apart in Manchester, placed to half a sample by a second sample on the
       falling clock edge. It decides each chip 3 to 3.5 samples after the rise, which
       reads a space whenever the bit falls back within 3.74 us of the mark's end. The
       datasheet states a clock within 2%.
     - correlator_failures row (benches/correlator_tb.sv: clock 2% slow and fast at eight
       phases with the delays of typ, slow, fast and the -20 dBm crossing, with and
       without six chip errors, and 10 kbps at 64 phases); make cosim (doc/sweeps.md)
   * - Q3
     - The chain limits on its own noise at rest, so a linear noise check cannot validate
       the idle statistics.
     - serious
     - Later step.
     - later step
   * - Q4
     - A pseudo-resistor filter spreads about 100x over corners, and the startup row
       cannot see the tree settle.
     - serious
     - The bias filter is linear rhigh on MIM. The startup bench also waits until the
       supply current is within 2% of its operating-point value, and prints the later of
       the two times as settle_ms.
     - startup row at every corner
   * - Q5
     - Tolerances alone cannot bring CI inside two cores.
     - serious
     - No tolerance was loosened. The time comes from larger step limits where the
       carrier is off (W6).
     - doc/ci-time.md
   * - S1
     - The match has no physical placement, and its resonance sits at 2.374 to 2.390 GHz, below the band.
     - serious
     - Later step.
     - later step
   * - S2
     - Three benches and scripts build the vbd reference at its old size.
     - serious
     - Later step.
     - later step
   * - S3
     - The loop bench's phase wrap turns a loop past -180 degrees into a pass.
     - serious
     - Later step.
     - later step
   * - S4
     - The noise split counts induced gate noise as gate current.
     - moderate
     - Later step.
     - later step
   * - S5
     - The README and datasheet figures trace to a run whose fault check failed, and some sentences are stale.
     - moderate
     - Later step.
     - later step
   * - S6
     - The servo rows sit beside Cint's edge, and the mirror's centre lies under a gap in the array.
     - moderate
     - Later step.
     - later step
   * - S7
     - The detector and its reference are said to share fingers of a length that they do not share.
     - minor
     - Later step.
     - later step
   * - S8
     - CI failed on a slower machine of this kind. The pattern bench passed its 90-minute
       time-out there, against 51 to 64 minutes here, and the whole run took 338 CPU-minutes.
     - serious
     - The carrier benches take trapezoidal steps, which read the detector step within 2% of
       a 5 ps reference at typ and slow and 3.7% low at fast, where Gear read it 7 to 10% low,
       in two thirds of the points. The sens and model tones end at 1.5 us. The responsivity
       from the detector alone read 1.6 to 2.4% high, so the sens bench keeps the receiver.
       The runs start in the order of the locked rows, which the project cannot change. A
       clean clone of c79b623 pinned to two cores ran in 51 minutes. Its pattern run took
       25.6 CPU-minutes against an aim of 25, and that and the fast-corner step error stand
       in signoff/pending.
     - doc/ci-time.md (clean clone of c79b623 pinned to two cores), design notes (Carrier
       integration), wake, pattern and sensitivity rows at their corners
   * - T1
     - A varactor bank switched through a resistor has no RF ground at its back node and does not tune.
     - serious
     - Later step.
     - later step
   * - T2
     - The capacitance budget counts the bank at its minimum, so the coil, the node resistance and the drive cost are wrong.
     - serious
     - Later step.
     - later step
   * - T3
     - A bank of repeated unit instances adds 15 devices to every carrier bench.
     - moderate
     - Later step.
     - later step
   * - T4
     - The shunt-coil fault patch will not apply once the match moves to the board.
     - moderate
     - Later step.
     - later step
   * - T5
     - A channel table alone serves coils within about 3%, not 5%.
     - moderate
     - Later step.
     - later step
   * - L1
     - At 10 kbps the tracker's fourth sample fell after short marks, failing 392 checks.
     - serious
     - A falling-edge sample places the rise to half a sample, and each chip is decided
       3 to 3.5 samples after it.
     - correlator_failures row; make packet-10k
   * - L2
     - The datasheet left out the 100 Mohm beside the 100 nA host current, and the largest input.
     - minor
     - Both are stated under the operating conditions.
     - doc/datasheet.md
