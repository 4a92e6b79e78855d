# Design notes

Each design failure met while building the receiver is kept here with its cause and its fix. Figures come from the schematic netlists in ngspice, from the bench named with each note.

## Shared source bias closed a loop around the chain

The first chain reached only 44 kHz of upper band edge at the slow corner (ac bench, slow), and stage 1 showed a notch near 200 kHz. All three M2 sources shared vbl, and the later stages' output swing coupled into vbl through M2's gate-drain capacitance. vbl then modulated stage 1's source current, so the whole chain sat inside a loop. A 1 uF probe cap on vbl alone restored 163 kHz, which confirmed the path.

Fix: M2 runs in moderate inversion (gm/Id near 8 /V against 15 /V for M1) with 1 um fingers, and stages 2 and 3 take a filtered copy of the bias (vblf, 10 Mohm of rhigh and 5 pF). Stage 1 keeps the unfiltered vbl, because a resistor in its source bias would add noise at the chain input. This adds the vblf port to the bias tree.

## Servo mirror below the leakage floor at fast and hot

At the fast corner (ff, 1.32 V, 70 C) the chain gain fell to 5 dB (ac bench, fast). The servo's NMOS mirror diode carried 0.2 nA, and at that corner a long minimum-width NMOS already carries about 0.2 nA at zero gate voltage. The diode dropped 15 mV, less than one UT, so it left saturation. The mirror then ran at a ratio near 2, which is a systematic offset of nUT ln 2 at the servo input. Stage 1 rested 17 mV above vref, stage 2's M1 took more than M2 supplies, and servo 2 railed at vss.

Fix, first attempt: the tail reference moved off a narrow NMOS (which ran 7x high at fast), and the mirror became stacked 0.3 um x 10 um devices. Second attempt: the tail rose to 1 nA, the mirror stack to three devices (W/L of 1/100), and Cint to 30 pF to hold f_hp. The fast corner then rests with every servo inside its range, but stage 1 still sits 7.6 mV above vref there, which costs gain through M3's raised current. Third attempt: M1 and M2 went from four to five fingers, which raised the gain by 3.7 dB at every corner (ac bench: 70.9 dB typ, 76.7 dB slow, 66.3 dB fast). The fast-corner margin is 0.3 dB, so the servo's systematic offset at fast and hot remains the first thing to improve.

## Narrow-width effects in the replica ratios

Replicas built by width ratio missed their targets. The detector load (one 10 um finger) rested 26 mV below vref (one 1 um finger at the same density), and every NMOS mirror from ibias ran 1.3 to 1.4 times its width ratio because its drain sits far above the input diode. A 2x width ratio gave 40 mV of X at 0 C in moderate inversion, where 24 mV was expected.

Fix: matched devices use equal 1 um fingers (ng), the mirror widths were scaled down by the measured factor, and the vth replica uses 1.8 um against 1.4 um. The offset row then holds 16 to 33 mV at the slow corner over 30 samples at 0 and 70 C (offset bench).

## Gate bias turned the carrier into a slow offset

The first wake run at typ left wake high through the whole space (wake bench, typ, low_frac 1.0), while a 100 MHz stand-in carrier recovered within 3 us. The saved waveforms showed the detector gate sitting low after the mark. A 2.4 GHz mark pumps a DC current into the gate node (about 60 pA at -40 dBm, found from the gate shift of 57 uV across 1 Mohm), and the gate-bias resistor turns it into a gate shift with its RC time constant. With 3,500 V/V from det to sl at typ, 0.1 mV at det is 350 mV at sl, so a shift that outlives the space keeps wake high.

Fix, first attempt: 20 Mohm down to 1 Mohm. The shift fell to 57 uV, still with a 10 us time constant, and wake stayed high until 12.3 us (saved waveforms, typ). Second attempt: 100 kohm. The shift stays near 6 uV and dies in 1 us, and wake falls 3.96 us after the end of the mark (wake bench, typ). The resistor's noise is kT/C on the 9.6 pF coupling cap, about 21 uV rms at the gate, and the vbd reference noise now reaches the gate up to about 160 kHz. rhigh was checked to make thermal noise in .noise (95 nV/rtHz for a 550 kohm segment, against 91 nV/rtHz for an ideal 500 kohm). Removing the long rhigh string also removed most of the gate's RF loss, which raised the passive match gain from 6.6 to 11. The match was resized for the new input, and S11 stays below -22 dB at the three corners (s11 bench).

## Wake recovery at the slow corner

At the slow corner wake is still high at the end of the space (wake bench, slow). There the detector step at -40 dBm is larger (27 mV with a 60 mV gate tone on the 100 MHz stand-in) and the chain gain is 76.7 dB, so each stage's settling tail must fall further before sl crosses vth. The recovery is a cascade of exponential tails: stage 1 must settle to within tens of uV, stage 2 to within about 1 mV, with stage time constants near 0.4 us set by the next stage's input capacitance (0.31 pF) over gm3 plus gds (about 0.9 uS).

Attempts in the first circuit, on the 100 MHz stand-in at slow with a 60 mV gate tone: the weak clamp as built crosses vth 4.4 us after the mark. A clamp three times stronger crosses at 3.7 us, and with an added PMOS upper clamp at 3.5 us. Both cost chain gain (about 1.8 dB for the stronger clamp), and the fast corner had 0.3 dB of gain margin, so neither was taken. The fix came with the shorter stage devices and the new gate network, described below.

## Output clamp costs gain

A follower clamp from vdd with its gate one replica gate above vref keeps a falling stage output off vss. Its rest current loads the output. At 3.5 nA the chain lost 6 dB, mostly through drain-induced barrier lowering in the 1 um device. At 4 um length and about 1 nA the clamp costs 0.65 dB of chain gain and lifts the lowest sl during a mark only from 17 mV to 25 mV (100 MHz stand-in carrier, typ). The clamp is kept at that size. The recovery after a -40 dBm mark is set mostly by stage 2's output returning from 0.59 V and stage 3's output climbing on Is/A0 into its load.

## Noise above the budget

The sensitivity bench gave about 64 uV rms referred to det at typ in the first circuit, against 21 uV in the budget. The estimate still met the row, at -53.4 dBm (sens bench, typ, match gain 11). The breakdown by device is in the note on the bias lines below.

## Long devices past the model range

The PSP model cards state a valid length up to 10 um. The servo mirror is built from stacked 10 um devices for that reason. The slicer's mirror (30 um) and its inverter starve device (40 um) were single devices past that range. Both are now stacks of 10 um devices (three and four), and the slicer tail has three units, because vbc carries 70 nA a unit and not the 50 nA the slicer was first sized for.

## Slicer bias kicked by its own edges

On slow input ramps the slicer's second stage and inverter starve device kicked vbc by 7 to 13 mV on every edge, and wake switched several times per crossing. A 1.35 pF cap from vbc to vdd and a starve device gated from vss instead of vbc fixed it (slicer bench outside CI, 0.02 mV/us ramps at three corners).

## Stage load in strong inversion

At slow a -40 dBm mark drove a2 from 335 mV to 812 mV, because M3 (one 0.15 um finger) carried the whole source current in strong inversion, and sl fell to 15 mV. A bench that drives det with a current step (the same 5 us mark, no carrier) reproduced it in seconds, with recovery_us 4.1 at slow. M3 became a series stack of M1's unit finger, so the gain is a finger ratio. With 10 um fingers the stack's gate added about 0.1 pF to every stage output and the recovery stayed at 2.5 us. Shorter fingers cut it: at 2 um the recovery fell to 0.9 us but gm/gds of M1 fell to 26, which left 64 dB at fast. At 4 um (five fingers for M1, seven in series for M3, A0 of 35) the chain gives 69 to 75 dB over the corners with recovery near 2 us. A rising output (a2) still swings about 300 mV, and sl falls 185 to 290 mV, both past the 3 nUT that the plan asks for. The recovery meets its 3 us budget regardless, and the open part is listed under V1 in the design review.

A PMOS follower as an upper clamp was tried, with its gate one PMOS gate below vref. vref sits at 0.2 to 0.3 V, below one PMOS threshold, so the clamp gate would need to be below vss. The replica carried 0.6 nA instead of 11 nA, and the clamp did nothing. It was removed.

## Servo offset at fast and hot

At fast every stage rested 3.5 to 3.8 mV above vref, which cost 0.8 dB a stage through M3's extra current (op point, fast). The servo's mirror diode, three 0.3 um by 10 um devices at 1.75 nA a side, dropped only 86 mV, about 2.9 UT at 70 C. Its side therefore left saturation, and the output side carried 10% more. Narrower 0.15 um fingers made it worse (77 mV, 4.5 mV of offset), because this kit's narrow NMOS has the lower threshold. The tail went to 7 nA and the stack to four devices. The diode now drops 130 mV at fast, and the offset there is 0.9 mV in the chain and 1.9 mV in the servo's own bench (signoff/servo.toml).

The larger tail raised f_hp, and a fast sample at 0 C reached 3.09 kHz of lower band edge (band_low_mismatch, fast). Cint went from 30 pF to 45 pF, which gave 2.15 kHz at the worst sample on the extracted core.

## Gate tail after a mark

The saved gate waveform at slow showed that the gate's mean jumps by about +0.55 mV at the start of a mark and by the same amount down at its end. This comes from the detector's nonlinear gate capacitance, not from a DC pump alone. During the mark the bias path bleeds part of that charge away, so after the mark the gate sits 74 uV low and returns with a 2.7 us time constant, which put det 40 uV high 3 us later. The return path was Rb (100 kohm) into vbd, whose diode (1/gm near 70 kohm) carried a 5 pF cap, which made a slow second pole.

Attempts (detector and match with a 2.4 GHz carrier, slow, det offset 3 us after the mark): Rb at 20 kohm gave 13.2 uV. A 2 Mohm and 20 pF filter on vbd gave 76 uV, because the charge then parks on the filter cap and leaves with its 40 us time constant. Removing the vbd cap and running the vbd diode at 1 uA in two fingers gave 1.3 uV with Cc at 9.6 pF, and 0.1 uV with Cc at 5 pF. Cc is 5 pF, which also halves the bottom plate's load on the match. The wake bench prints det_tail_uv.

## Coupling cap bottom plate on the match

The first drawn detector gave 0.14 mV of detector step at -45 dBm against 1.9 mV on its schematic (signoff/detector.toml, typ). The 80 um MIM's bottom plate put 58 fF on rf, and with 14 fF more on the gate the series coil resonated well below 2.4 GHz. Cc went to 5 pF (33 fF of bottom plate), the bottom plate faces rf, and sizing/match.py now takes the extracted core's netlist (`python3 sizing/match.py --detector build/extracted/core.spice`). The coils are 23.9 nH and 4.8 nH, and the extracted core gives S11 of -23.5 to -35.7 dB.

## Start-up bench lost convergence

With the slicer's long devices split into stacks, the startup bench stopped with 'timestep too small' at the slicer's first edge at typ. The old slicer passed by chance, and each single change of the new one also failed. A 1 us limit on the time step instead of 5 us (or trtol=1) runs through, so the bench now holds the step to 1 us.

## Bias lines and noise

Per-device summary of .noise at typ, schematic, 100 Hz to 1 MHz at sl (264 mV in all, 59.6 uV referred to det), from a noise deck with the last argument of the noise line set to 1:

| Device | Share |
|---|---|
| bias XMn0, the host input diode, channel noise | 33% |
| bias XMn0, gate current noise | 9% |
| bias XMp2, the vbd reference diode | 21% |
| detector XMd | 12% |
| stage 1 M1 | 8% |
| stage 1 M2 | 7% |
| bias XMn2, the vbd mirror | 5% |
| detector XRb | 4% |
| detector XMl | 4% |

The top three contributors are the host input diode, the vbd diode and the detector device. The host diode reaches the detector through XMn2, which mirrors ibias seven times over into the vbd diode. Stage 1's source bias (vbl) now has its own RC, which removed the 16% that the vbl reference had.

An RC of 10 Mohm and 5 pF on XMn2's gate was tried. It lowered the total only from 247 mV to 232 mV, because its corner is at 3.2 kHz, inside the band, and the resistor's own noise replaced two thirds of what it removed. The same holds for the older vblf filter, which breaks the loop through the shared source bias but filters little noise. A filter that works needs its corner below about 300 Hz (for example 20 Mohm and 30 pF, near 0.02 mm2 of MIM and 14 mm of rhigh), and was not taken. The sensitivity estimate meets its row with about 7 dB to spare.

## Bias noise out of the band

The sens bench on the extracted core gave -51.5, -52.5 and -50.1 dBm at typ, slow and fast, which missed the -52 dBm stretch row at typ and fast. The noise split (datasheet/noise_split.sp, schematic, typ) put 33% of the noise at sl in the host input diode XMn0, 21% in the vbd reference diode XMp2 (half of it flicker), 12% in the detector and 5% in the vbd mirror XMn2. The host diode reaches vbd through XMn2, which mirrors ibias seven times over. The sensitivity estimate is linear in the noise voltage, because the detector is square law, so halving the noise gains 3 dB.

Each attempt below was judged with the noise split bench on the extracted core (noise at sl), then with the sens bench at the three corners.

1. An RC on the whole NMOS mirror gate line, between XMn0 and the mirror gates, which carries only gate current. With 18 Mohm of rhigh (four 1.7 mm segments) and 22 pF, XMn0 left the split, and the noise at sl fell from 247 to 202 mV at typ and to 149 mV at fast. Doubling the resistor or using 59 pF moved it by less than 0.5%, so the smaller filter was kept. The gate current drops 0.26 mV across it at typ and 0.35 mV at fast (op point, schematic bias), under 1% of mirror current.
2. XMp2 at 2 um against 1 um, at the detector's W/L. The noise at sl fell to 182 mV at typ and 129 mV at fast. At 3 um it fell to 177 and 125 mV, and the sens figures moved by less than 0.1 dB, so 2 um was kept to stay closer to the detector's own length. With attempts 1 and 2 the sens bench gave -52.9, -53.8 and -51.4 dBm.
3. Stage 1's source bias filter went from 5 pF to 20 pF, because its two rhigh segments made 7% of the noise at fast. The noise at sl fell another 4%.
4. The detector's gate resistor went from 20 to 40 kohm. It is the gate's main RF loss, and the responsivity rose from 49.8 to 53.7 kV/W at typ and from 41.7 to 46.5 kV/W at fast (sens bench). The gate's return after a mark then has a time constant near 0.4 us instead of 0.3 us. The sens bench gave -53.3, -54.1 and -52.0 dBm at typ, slow and fast.
5. The 2 um reference at the detector's W/L left the detector 10% short of twice its current and det 4 mV under vref, and the chain gain at fast fell from 69.35 to 68.55 dB, which takes most of the margin of gain_mismatch at fast and 70 C (67.8 dB at the worst sample before). XMp2 went to 18 um, which puts det 2 to 5 mV above vref and gives 69.6 dB at fast. The detector's higher current lowers its responsivity, and the shield that was drawn under Cc at the same time costs about 3% of detector step. The clean-clone CI run of commit b094db7 gave -52.8, -53.6 and -51.5 dBm at typ, slow and fast (responsivity 48.5, 55.5 and 41.4 kV/W, noise 41.5, 38.7 and 47.3 uV referred to det).

The best figures reached are those of attempt 4, -53.3, -54.1 and -52.0 dBm, on the unshielded detector with the narrower reference. The shipped circuit keeps the gain margin instead, so the -52 dBm stretch row is missed at fast by 0.5 dB, and the -53 dBm aim is missed at typ and fast. The series coil was not resized after attempt 5 moved the S11 minimum to 2.38 GHz, because a scratch ac run showed that centring it changes the gate voltage by under 1%. After attempt 4, what was left at fast (noise split, schematic) was the vbd diode (21%, two thirds white), the detector (18%), stage 1's M1 and M2 (27%) and the vbd mirror (9.5%), all shot or channel noise of devices that carry the signal's own bias. Lowering them needs more current in the detector and its reference, or a lower gm/Id in stage 1's M2, which is drawn. Neither was tried here.

## Supply ripple through the detector gate

The new supply-rejection bench (benches/psr.sp, extracted core) gave 7 dB at typ, worst at 200 kHz. Ripple on vdd moved det by -12 dB at 100 kHz and rose 20 dB a decade, because the detector's source sits on vdd while its gate followed vdd only through Rb and the vbd diode into Cc, whose far side, rf, was held near ground at baseband by the match. Making the gate follow at baseband through Rb alone needs a time constant of about 17 ns with the 5 pF Cc, which means a few kohm of gate resistance and a gate Q that halves the match gain.

Fix: the match's shunt coil now returns to vdd, and the 5 pF DC block moved from the shunt branch to the pad. rf, and so the bottom of Cc, then sits at vdd at baseband, and the gate follows its source through both of its paths. The coils were resized for the new topology on the extracted core (sizing/match.py), and S11 stays below -16 dB at the three corners. The bench then gave 44.3, 40.6 and 45.8 dB at typ, slow and fast, and 39.0, 37.3 and 40.5 dB after the noise changes above, where the flat floor near 36 dB is ripple through the vbd reference and the detector's own output conductance. With det held by a 1 F cap, the stages' own ripple referred to det is 36 dB or more at every corner (worst at fast and 1 kHz), so it is not far below the detector path. A fault that returns the shunt coil to vss (tests/faults/shunt_coil_to_ground.patch) gives 7 dB, which the supply_rejection row catches.

## Carrier time step

On the detector with a 2.4 GHz tone at typ, a maximum step of 20, 30, 40 and 50 ps gave the same detector step (5.8031 to 5.8032 mV) and the same run time. The simulator takes about 14 ps steps on its own truncation-error control (72,000 accepted points a microsecond on the whole receiver), so the limit never binds. reltol=1e-3 halved the run time but moved the detector step by 24%. A looser truncation tolerance (trtol=20 against the default 7) took 24% fewer points and moved the step by 0.9% at typ, but by 3.6% at slow and 4.3% at fast, which is past the 2% allowed for a coarser step. The project keeps reltol=1e-4 and the default trtol in the carrier benches.

On the present circuit the limit binds at rest and in the spaces, where a 20 ps limit took about 40% of the points of a carrier bench. The wake and pattern benches now hold the step to 2 ns, and ngspice then takes 2 ns steps through the rest and the space. At the envelope's first breakpoint it cuts the step to land on it and restarts near 23 ps, so the carrier is resolved from its first cycle, and 8 ns after the last breakpoint the step is back at 2 ns. Under the carrier the truncation-error control takes 11.9 ps steps on average with either limit (wake bench, typ, 424,000 points over the 5.05 us of carrier, or 84,000 a microsecond). The figures of the wake bench at typ, slow and fast moved by 0.35% at most (the detector step at typ), and the recovery by 0.22% at most (slow).

The carrier figures depend on the step sequence under the carrier, which a larger limit changes even where it never binds. A deck of the match and the drawn detector with the fixture bias of the detector_step bench, with a -40 dBm mark from 0.5 to 2.1 us at typ, gave these detector steps:

| Step limit | Points | Detector step (mV) |
|---|---|---|
| 1, 2 or 5 ns | 135,000 | 4.529 |
| 20 ps | 228,000 | 4.496 |
| 10 ps | 352,000 | 4.610 |
| 5 ps | 700,000 | 4.699 |

With the benches' settings this deck reads the detector step 3.6 to 4.3% below a 5 ps step, and a change of the step history alone moves it by up to 0.9% either way. Tone benches that start the tone after 0.1 us (sens, detector_step and the model's detector block) keep the 20 ps limit, because a 2 ns limit saved only 3% of their points there and moved the responsivity by up to 0.9% (sens at fast +0.91%, the model's block at fast -0.93%).

## Carrier integration

Gear at the step that its truncation-error control takes under the carrier (about 12 ps) read the detector step 7 to 10% low, and so did every carrier bench. The error was found against runs that hold the step to 5 ps. These runs used a deck of the wake bench's first 3.6 us, with a 3 us mark at -40 dBm from the operating point, on the extracted core. With the wake bench's settings it gives the wake bench's detector step and stage swings to four digits at typ (4.7251 against 4.7253 mV, and the same a1 and a2 swings). Gear and trapezoidal steps at 5 ps agree within 0.6%, so the trapezoidal run at 5 ps is the reference. Each run below had 8 to 12 other runs beside it on the 8-core machine, so its CPU time is only comparable with the others in the table.

| Integration at typ | Step limit | Points | CPU (s) | Detector step (mV) | a1 down (mV) | a2 up (mV) |
|---|---|---|---|---|---|---|
| Gear, as the benches were | 2 ns | 256,387 | 793 | 4.725 (-8.4%) | 75.07 (-6.2%) | 320.2 (-1.7%) |
| Gear | 5 ps | 720,020 | 1,458 | 5.127 (-0.6%) | 79.68 (-0.4%) | 325.3 (-0.1%) |
| Trapezoidal, reference | 5 ps | 720,020 | 1,446 | 5.156 | 79.99 | 325.7 |
| Trapezoidal | 2 ns | 168,682 | 537 | 5.063 (-1.8%) | 78.98 (-1.3%) | 324.6 (-0.3%) |
| Trapezoidal, trtol=14 | 2 ns | 124,785 | 393 | 4.963 (-3.7%) | 77.81 (-2.7%) | 323.3 (-0.7%) |
| Trapezoidal, reltol=3e-4 | 2 ns | 102,824 | 308 | 4.915 (-4.7%) | 77.54 (-3.1%) | 323.0 (-0.8%) |

Gear's second-order formula damps an oscillation by an amount that grows as the cube of the step, and the matched carrier at rf rings through its loaded Q, so the carrier's amplitude at rf falls by about 5% (60.3 against 63.2 mV peak to peak at typ) and the square-law step by twice that. The trapezoidal rule does not damp, but it shifts the frequency that the network sees upward by about (wh)^2/12, 0.6% at the 18 ps steps that it takes. The match's peak sits below 2.4 GHz, so the carrier moves further down its slope, and the error grows as the square of the step. The two looser settings in the table follow that square.

At slow and fast the wake bench itself was run with each method and compared with the 5 ps reference deck at the same corner.

| Corner | Reference detector step (mV) | Gear | Trapezoidal | a1 down, gear / trapezoidal | a2 up, gear / trapezoidal |
|---|---|---|---|---|---|
| typ | 5.156 | -8.4% | -1.8% | -6.2% / -1.3% | -1.7% / -0.3% |
| slow | 5.758 | -6.7% | +0.3% | -4.3% / +0.1% | -0.7% / +0.0% |
| fast | 4.461 | -10.0% | -3.7% | -7.5% / -2.7% | -3.4% / -1.2% |

The carrier benches (wake, pattern, sens, detector_step and the model's detector block) now take trapezoidal steps with the project's reltol=1e-4 and the default trtol. This is within 2% of the reference at typ and slow, but 3.7% low on the detector step and 2.7% low on stage 1's swing at fast, where the match's slope at 2.4 GHz is steepest. A tighter truncation tolerance brings fast inside 2% only at Gear's cost. On the reference deck at fast, trtol=3.5 read the detector step 2.1% low with 220,398 points, and trtol=2 read it 1.7% low with 274,087 points, against 168,682 points for the default and 256,387 for Gear at typ. CI would then not fit two cores, so the default stays and the fast-corner miss stands in signoff/pending.

The wake bench's figures moved as follows from Gear to trapezoidal steps (CPU time on the shared machine in parentheses).

| Corner | high_frac | low_frac | Recovery (us) | Delay (us) | CPU (s) |
|---|---|---|---|---|---|
| typ | 0.9999970, unchanged | 1.15e-6 to 9.7e-7 | 2.478 to 2.470 (-0.3%) | 0.2254 to 0.2232 (-1.0%) | 1,280 to 842 |
| slow | 0.9999999, unchanged | 1.55e-7 to 6.8e-8 | 2.680 to 2.712 (+1.2%) | 0.2356 to 0.2336 (-0.9%) | 1,303 to 843 |
| fast | 0.9998123, unchanged | 9.27e-6 to 9.35e-6 | 2.255 to 2.244 (-0.5%) | 0.2373 to 0.2347 (-1.1%) | 1,289 to 861 |

The pattern bench's chip_margin stayed at 0.9999970, in 1,600 s of CPU against 2,474 s. The responsivity of the sens bench rose by about 7%, as the detector step did, which moves the sensitivity estimate by 0.26 to 0.30 dB (from -52.75 to -53.05 dBm at typ).

Note that an `option` line in a deck's .control section puts the next transient back on the trapezoidal rule, whatever the header's `.option method=gear` says. On a 0.8 us receiver deck, `option trtol=7` or `option reltol=1e-4` in .control gave the trapezoidal run's 16,748 points, against 25,319 for Gear. The carrier benches therefore set the method with a `.option` line, and the startup bench, whose `option trtol=1` stands in .control, has run on trapezoidal steps throughout.

## Tone length and the detector alone

The sens bench and the model's detector block ran their -45 dBm tone to 2 us and averaged det over the last 0.5 us. On the model's detector block at typ, det averaged from 1.0 to 1.5 us reads 0.12% below the average from 1.5 to 2.0 us. Both decks now end the tone at 1.5 us. On the receiver, the sens bench's responsivity moved by -0.15%, -0.15% and -0.09% at typ, slow and fast (trapezoidal steps, 51,983 against 52,062 V/W at typ).

The responsivity was also taken from the model's detector block (the match, the drawn detector, stage 1 with its servo and the bias tree) instead of the receiver, which costs about a third of the CPU. It read 1.6%, 1.7% and 2.4% high at typ, slow and fast (52,916 against 52,062 V/W at typ, 2 us tones). The core's wiring adds only 1.1 fF on rf and 3.5 fF on det over the cells, so the cause is elsewhere and was not found. Because the agreement is not within 1%, the sens bench keeps its tone on the whole receiver.

## Layout traps

Met while drawing the detector, gain stage, servo and core in Magic from the kit's generators:

- The generators name a subcell by a hash of its parameters and read an existing .mag of that name from the working folder, so a second run drew over the first one's devices. Each script now empties its own folder under build/layout first, and the servo's and detector's subcells are renamed with the cell's prefix before the GDS is written.
- A Tcl proc named `port` hides Magic's own command, which the generators call for their pin labels, and they failed with 'wrong # args'.
- Called directly, `magic::gencell` takes `w` as the width of one finger, not the total.
- `gds write` without the .gds extension on a relative path wrote nothing, and Magic exits 0 after a Tcl error in batch, so the Makefile checks that the GDS exists.
- Magic writes rhigh without nSD and EXTBlock. The detector and gain stage scripts add both over the resistor with KLayout's Python module, and delete the GDS if that step fails. rhigh's default vias leave Metal2 pads below the M2.d area, so it is drawn with `bar 0 vias 0 guard 0` and own vias.
- The cap_cmim generator clamps w and l to 30 um unless given `wmax 75 lmax 75`, and the DRC deck allows no MIM above 5625 um2, so Cint is a 3 x 3 array. Array plates are joined only within a column, so TopMetal1 and Metal5 straps join them. Magic's rules keep Via4 0.81 um from a MIM.
- Multi-finger devices from the generator leave their gates unjoined, and one-sided gate contacts fail pSD rules at the guard ring.
- In the core, `findlabel` leaves the box where it was when a label is missing, so the script checks that the box moved. The first routing ran a1 and sl side by side on Metal4 (8.9 fF), which closed a positive loop over two inverting stages and peaked the fast corner by 1.4 dB near 200 kHz. The two routes are now apart.
- A row in a configuration of kind analog fails while its bench simulates any cell from its schematic, so the block benches make their bias lines from diode fixtures in the deck.
- The extracted core is flat, so a probe of a servo's tail reads `xdut.xcore.xservo1_tail`, not `xdut.xcore.xservo1.tail`.

- `make layout` draws every `layout/*.tcl`, so the shared helper file `layout/draw.tcl` is filtered out of the Makefile's list of cells.
- Coordinates rounded in Tcl before Magic saw them left 5 nm jogs between cells, because Magic rounds a value such as 1.23749999 up where Tcl's `round()` rounds it down. In the core this gave M1.b notches and LVS opens, so the helpers pass raw values and let Magic round.
- KLayout's LU.d1 lets a substrate tie's Activ reach no more than 6 um from a contact, so the p+ sheet under Cc carries a grid of single contacts under the plates. A Metal1 shield plate would have added about 11 fF on rf by Magic's coefficients (not run), against 1.8 fF for the tap sheet, and would have detuned the match. The sheet costs about 3% of detector step (signoff/detector.toml, 1.423 against 1.461 mV at typ).

## Behavioural model

The model bench (`python3 -m bilowa_model.bench`, listed as the bench `model`) fits the Verilog-A modules in model/ to block runs of the same cells at the same corner, and then simulates the model's chain. These failures were met while building it.

- Each stage alone, driven from vref, gave 24.04 to 24.07 dB at typ, and the model's chain came out 1.16 dB under the transistors' 73.27 dB. In the receiver, stage 2 gives 24.88 dB, because stages 2 and 3 share vblf and the third output couples back into it through M2's gate capacitance, which raises stage 2's gain. The stage gains, poles and highpass corners are now taken from the three stages in cascade (benches/model/cascade.sp), and the error at typ is 0.14 dB. Noise, servo range, swing and recovery still come from stages driven one by one (benches/model/stages.sp).
- The first recovery fit measured the time to return within 10 mV of rest up to the end of the record, which took in the next step, and the fit returned a slew rate of 9 V/s. The window now ends where the next step begins.
- The servo's correction was held at its range limits by a conductance of 1e3 times the node capacitance. Against the servo's own drive this let the correction run 17 mV past the limit, so a 29 mV offset at det still looked held. The planted detector-reference fault showed it: the transistors' chain lost its gain and the model's did not. The conductance is now 1e6, and the model's chain gain then falls to about -227 dB under that fault.
- The model recovers more slowly than the transistors. On the -40 dBm mark at typ the model's wake falls 3.7 us after the mark, and the wake bench's 2.48 us. Saved waveforms of both show why: the transistor stage 2 falls from its 315 mV peak quickly at first, because its diode load is in strong inversion there, while the model's rate-limited pole falls at a fixed rate until it is near rest. The model's slew is fitted to the time to come within 10 mV on a single stage, so it matches that time, but not the shape that the chain sees. Recovery has no row on the model. The bit-error and 10 kbps sweeps sample each chip at 90% of its length, so they are not affected at 100 kbps, but the model's own wake_low reads 0.06 at typ and up to 0.17 over the samples at slow.

## Chip timing in the correlator

The first chip tracker followed both edges of the raw bit with a fractional phase loop and decided each chip at the centre between them. A Python model of the sampling (a scratch script, not in the project) sent 600 to 800 random chips through it at 40 sample phases, with the host clock off by -3 to +3% and the raw bit's delays at each corner. It locked with its decisions on the chip boundaries in some runs and made hundreds of chip errors at +-2%. The falling edge trails a mark's end by 2.2 to 3.4 us (wake bench at -40 dBm, and the -20 dBm crossing), nearly half a chip more than the rising edge, so a loop that averages the two has a second stable lock half a chip away. A second-order loop on rising edges with a learned falling-edge offset did no better at +-2%.

The tracker that landed restarted the chip at every rising edge, which the slicer gives within 0.25 us of a mark's start, and decided a chip on the AND of its third and fourth samples. It failed at 10 kbps, as the next note describes.

Icarus 13 returned 1 for `$isunknown` of a concatenation that mixes wires and a variable, all at 0, so the testbench's unknown-output check uses an XOR reduction compared with x.

## Chip timing at 10 kbps

With the raw bit of a transistor run at 10 kbps, the testbench failed 392 checks. `make packet-10k` sends the shipped pattern at 50 us a chip through the extracted receiver from its operating point, with det driven by a current step equal to the detector step of a -45 dBm tone at each corner (1.64, 1.86 and 1.39 mV at typ, slow and fast) and wake loaded by 12 fF. A single mark's raw bit is high from 56 ns less to 1.0 us more than its chip at typ, and from 229 ns less to 0.86 us more at fast. The tracker's fourth sample comes up to four sample periods after the sample that saw the rise, which is a whole chip at the nominal clock and 2% more with the clock 2% slow. At fast on the nominal clock 2 of 64 phases lost the packet, and with the clock 2% slow every phase read marks as spaces, at rate 9 on 800 kHz and at rate 0 on 80 kHz alike.

No single sample position serves both ends. At 100 kbps a mark's raw bit can stay high 3.7 us into the next chip, which must still read as a space, so the chip after a single mark must be decided later than 6.8 samples after the rise. A double mark's raw bit can end 7.8 samples after the rise (9.7 us after rest at 100 kbps, and a little under two chips at 10 kbps), so its second chip must be decided before that. With samples a whole period apart and the rise anywhere between two of them, no fixed sample lands in that window at every phase.

Attempt 1, a scratch copy that was not kept, decided a chip that begins on a rise on its third sample, and every later chip of a mark on its third sample or on its third and fourth, by a bit learned from where each mark's raw bit falls. It passed the 10 kbps cases, but failed one check at the -20 dBm delays with the clock 2% fast. The first single mark of that packet fell on its eighth sample, which a long single mark and a short double mark both give, so the bit left by the packet before it decided, and it was the short setting. At rest the noise sets that bit, so a strong packet's first mark would depend on it.

Attempt 2 is kept. The synchroniser also samples the raw bit on the falling clock edge, and the tracker takes two half samples a tick, so a rising edge is placed within half a sample. Each chip is decided on the half sample that lies three samples after the one that saw the rise. That instant is 3 to 3.5 samples after the rise, where the old one was 3 to 4, and 7 to 7.5 samples for the chip after it. With the clock within 2% a single mark must keep the raw bit high for 3.57 samples (4.46 us at 100 kbps), a double mark for 7.65 samples (9.56 us), and a space after a single mark must see it fall within 6.86 samples of the rise (8.58 us, so 3.74 us after the mark's end with a 0.17 us rise). The testbench passes every check with the transistors' 10 kbps delays, the 100 kbps sets and the clock 2% off. A scratch sampling model of the shipped pattern agreed, and it also read single marks of 4.7 us, the narrowest seen after rest, at every phase. At rate 1 or more the half sample is the synchronised bit taken halfway through the prescaler's count, on the count's gated clock.

The first flow run of attempt 2 gave 1.550 uW against the 1.5 uW row. The falling-edge sample, its second stage and the half-sample flag replace the third-sample register, so the host clock has two more registers at 24 to 28 nW each. It also has a sixteenth clock sink, at which clock-tree synthesis grew the 800 kHz tree from two leaf buffers to four (0.203 against 0.143 uW). The register that delayed chip_valid by one clock for the interrupt was removed. wake_irq now reads the match as the next chip is taken in, one chip later. The flow then gave 1.480 uW, with 15 clock sinks and still four leaf buffers. A fourteenth sink would bring the tree back to two leaves, but no further register could be taken off the host clock.

`make missed-wake` on this tracker missed fewer packets after rest with a preamble, but more without one, for example 10 of 600 against 2 at typ -46 dBm. Both trackers' RTL were run on the sweep's saved raw-bit edges, with every decided chip printed (a scratch copy of model/replay_tb.sv). The extra misses were slips of one chip near a packet's start, from two causes. A rise restarted the chip when either half sample saw it, so a noise pulse shorter than a sample restarted it twice as often as before. And near the sensitivity a mark's rise wanders by up to 2 us, so a rise that ends a double space often came on the half sample before the fourth sample, which dropped the chip in progress, where the old tracker saw the rise half a sample later and closed the chip. A rise now counts only when the later half sample of its tick is high, and a rise on the half sample after the third sample closes the chip in progress as a space. Replayed on the same edges, this tracker missed no more packets than the old one at any power from -56 to -44 dBm, with or without a preamble, and the flow gave 1.490 uW.

Those runs chose the change, so the replay was repeated on twelve runs with other noise seeds (the sweep's seed plus 7,000, -49 to -44 dBm at typ and slow, 600 packets each, a scratch copy of the script). Without a preamble the new tracker missed 84 packets against 137 at typ and 30 against 52 at slow in all, but more at typ -46 dBm (14 against 5) and typ -44 dBm (2 against 1). The extra misses at -46 dBm are slips the other way, a late rise closing an extra chip. Each run keeps one clock phase for all its packets, so a run shows one side of the closing threshold. With the preamble neither tracker missed a packet in these runs.

## Correlator power

The first flow run of the correlator (`bash flow/run.sh`, typical Liberty, 800 kHz, activity from a 2 ms idle stream of about 200,000 raw-bit toggles a second on the routed netlist with its typical delays) gives 3.67 uW against the 1.5 uW budget. This is attempt 1 of the correlator_power row, which stands in signoff/pending.

| Part | Power (uW) |
|---|---|
| registers (21 on the 800 kHz clock, 64 history and 7 fill flops on the gated chip clock) | 1.76 |
| combinational logic, mostly the 64-bit mismatch count | 1.32 |
| clock tree | 0.59 |
| leakage | 0.15 |

A register on the free-running clock costs 45 to 75 nW here, not the 29 nW of the budget, which counted only the clock pin's energy with the data still. The mismatch count re-evaluates with its glitches on every chip, because the random chips at rest change half the history's comparisons each time. The flow's first clock tree of large buffers took 1.66 uW, and a tree of sg13g2_buf_1 and buf_2 takes 0.59 uW. What remains points at the architecture. The prescaler's four flops never change at rate 0 but are still clocked, and the count could be made serially over the three clocks between chips, or only when the first chips of the window already lie close to the pattern.

Attempt 2 counted the 16 newest chips first and held the inputs of the count over the other 48 at zero unless those 16 already lay within the tolerance, which random chips do about once in four. On a scratch copy of commit 79e1d6d the testbench still passed every check, but the flow gave 4.11 uW, with the combinational share up from 1.32 to 1.80 uW. The gate signal changes on about a third of the chips and ripples through the whole count each time, so the change was not kept.

Attempt 3, commit 9fba35a, meets the row. Two causes were found before the logic was changed again.

- The flow's power figure counted each register's clock about 2.5 times. sg13g2_dfrbpq_1's clock pin has six state-dependent internal_power groups and one default group without a `when`. Liberty uses the default only for states that no conditional group covers, but OpenSTA adds it to them. A still register at 800 kHz therefore read 54 fJ a cycle in OpenSTA, while the state table gives 21 fJ. The kit's transistor netlist gives 19.7 fJ in ngspice (flow/flop_energy.sp). The flow now reads power from a copy of the typical Liberty, made by flow/liberty_defaults.py, in which each default group carries the complement of its pin's conditions. The only change is to those 77 `when` lines. The stock figure is still printed, as power_opensta_stock_uw. The correlator_power_method row holds the copy's figure for one register within 0.8 to 1.3 times the ngspice figure, and it read 1.13. Read this way, attempt 1 was 2.87 uW, not 3.67 uW.
- Clock-tree synthesis treats a clock gate as a macro and puts delay buffers on the 800 kHz clock to match its latency, five in the first flow run and twelve once the banks had their own gates. It also added nine dummy loads in the first run. In a scratch run of the banked block, building the tree with `-no_insertion_delay` took the power from 1.88 to 1.65 uW. The tree is now built with `-no_insertion_delay -dont_use_dummy_load`, and hold repair pads the few data paths between the clock domains. The worst hold slack is 0.058 ns at fast.

The logic changes are these.

- The window is two 32-chip banks that take the chips in turn, each behind its own clock gate, so a history register is clocked at half the chip rate. The banks take 0.29 uW where the 64-chip shift register took 0.54 uW. The pattern is lined up with the banks by the bank that took the last chip.
- A running count of the window's transitions costs six registers. One chip error moves it by two at most, so a window whose count differs from the pattern's by more than twice the tolerance cannot match. The distance count is then fed the pattern's own transitions, and it reads them out for the next such test, so its inputs stay still. A scratch Python copy of the chip tracker, not committed, read three streams. The test passed on 2.5% of 15,185 chips of a random telegraph with the idle stream's mean dwell of 5 us. It passed on none of the 3,772 and 3,773 chips of the model's 20 ms rest runs at typ and slow, from `make cosim` on commit 755f705. This needs no second popcount of the pattern, which had cost 4,250 um2 in a Yosys synthesis of the first cut.
- The prescaler's count and the fill count are clocked only while they can change: the first for rate 1 or more, the second until the window is full.
- The core utilisation rose from 40% to 70%, to hold the die inside the area row.

The flow bench in `signoff sim signoff/bilowa.toml correlator_flow --corner typ` on the working tree of 9fba35a gave 1.430 uW. Of this, 0.750 uW is in registers, 0.391 uW in logic and 0.286 uW in the clock tree, with leakage of 0.244 uW included in those parts. The stock OpenSTA figure is 1.980 uW. The die is 38,994 um2 and the worst setup slack is 8.395 ns. The testbench gained a change of pattern and of tolerance, because the transition count of the pattern is now kept in a register. A copy that kept the count from reset failed two of its checks.

## Missed wakes after rest

`make missed-wake` (doc/sweeps.md, Missed wakes through the correlator) found no input power up to -44 dBm at which the model's missed-wake rate reached 1e-3 at typ or slow with the first chip tracker. With 32 chips of preamble the misses from -49 dBm up were the first packets after 5 ms at rest. After a long rest the chain gives marks of 4.7 to 5.2 us where it later gives 5.5 to 6 us. That tracker decided a chip that began on a rising edge on the AND of its third and fourth samples, and the fourth came 3.75 to 5 us after the edge. At the clock phases that put it late, it read every narrow mark of the packet as a space. The clock is locked to the chips, so the phase holds through a packet and one packet lost all such marks together.

The tracker that places the rise to half a sample (Chip timing at 10 kbps) decides 3.75 to 4.4 us after the edge. In the same sweeps it missed no packet with the preamble from -48 dBm up at typ and from -49 dBm up at slow. 600 packets a power cannot show a rate of 1e-3, so the case stays in signoff/pending as missed_wake_after_rest.
