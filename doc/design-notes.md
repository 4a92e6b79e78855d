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

Attempts so far, on the 100 MHz stand-in at slow with a 60 mV gate tone: the weak clamp as built crosses vth 4.4 us after the mark. A clamp three times stronger crosses at 3.7 us, and with an added PMOS upper clamp at 3.5 us. Both cost chain gain (about 1.8 dB for the stronger clamp), and the fast corner has 0.3 dB of gain margin, so neither was taken. A faster stage needs less input capacitance on M1 at the same gds, or more current than the 12 uW row allows at this stage count.

## Output clamp costs gain

A follower clamp from vdd with its gate one replica gate above vref keeps a falling stage output off vss. Its rest current loads the output. At 3.5 nA the chain lost 6 dB, mostly through drain-induced barrier lowering in the 1 um device. At 4 um length and about 1 nA the clamp costs 0.65 dB of chain gain and lifts the lowest sl during a mark only from 17 mV to 25 mV (100 MHz stand-in carrier, typ). The clamp is kept at that size. The recovery after a -40 dBm mark is set mostly by stage 2's output returning from 0.59 V and stage 3's output climbing on Is/A0 into its load.

## Noise above the budget

The sensitivity bench gives about 64 uV rms referred to det at typ, against 21 uV in the budget. The estimate still meets the row, at -53.4 dBm (sens bench, typ, match gain 11). Which devices dominate has not been broken down yet, because the runs here printed only total noise.

## Long devices past the model range

The PSP model cards state a valid length up to 10 um. The servo mirror is built from stacked 10 um devices for that reason. The slicer's mirror (30 um) and its inverter starve device (40 um) are still single devices past that range. PSP evaluates them, but their figures rest on extrapolation.

## Slicer bias kicked by its own edges

On slow input ramps the slicer's second stage and inverter starve device kicked vbc by 7 to 13 mV on every edge, and wake switched several times per crossing. A 1.35 pF cap from vbc to vdd and a starve device gated from vss instead of vbc fixed it (slicer bench outside CI, 0.02 mV/us ramps at three corners).
