Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the
specification added three cases. Each finding below is kept with the run or test that
covers it. The runs named are rows of ``signoff run signoff/bilowa.toml`` unless stated.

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
       The clamp is kept weak because its rest current costs gain (0.65 dB a stage at
       1 nA). The detector gate bias was cut from 20 Mohm to 100 kohm, because the
       carrier pumps DC into the gate, which shifted it by 0.1 mV after
       each mark, which held sl below vth for the whole space.
     - wake rows at every corner, which also print recovery_us
   * - R3
     - Noise at sl is several times X, so the raw wake bit toggles at rest.
     - serious
     - Stated plainly. The sens bench prints noise_sl_mv and x_over_noise. Within the
       locked rows and 12 uW the raw bit cannot be made quiet at rest, and the
       wake-pattern correlator is the later answer.
     - sens bench (sensitivity row and its printed noise figures)
   * - R4
     - S11 misses -8 dB at the cap_cmim corners when cap_cmim sets the resonance.
     - serious
     - The resonance is set by the coils and the detector gate. cap_cmim appears only as
       a 5 pF DC block on the shunt coil, so the cap corners barely move S11. The pad
       carries a 60 fF estimate.
     - s11 row at every corner
   * - R5
     - A wide Cint / I_tail window puts the lower band edge above 3 kHz, and mismatch
       moves f_hp further.
     - serious
     - Cint is 30 pF on a 1 nA tail (30 pF/nA), which puts f_hp near 0.5 kHz.
     - band_low row at every corner and over the gain_mismatch samples
   * - R6
     - The CI run passes 30 minutes.
     - moderate
     - Faults aim at the ac bench, and a clean-clone run is timed.
     - doc/ci-time.md
   * - C1
     - At 10 kbps three highpasses turn a 100 us space after a long run of marks into a
       mark once f_hp passes about 1.1 kHz.
     - serious
     - f_hp is near 0.5 kHz at typical and slow. The 10 kbps bench with 100 us runs is
       not built yet, so the case is still open.
     - pending row low_rate_bench
   * - C2
     - A mismatch sample can saturate stage 1 while the last servo recentres sl, so the
       offset row passes on a deaf receiver.
     - serious
     - The project adds the row gain_mismatch: the 10 kHz chain gain over the same 30
       seeds at the slow corner, 0 and 70 C.
     - gain_mismatch row
   * - C3
     - No assembled core is drawn, so rows required after extraction are judged on
       schematics, and 40 fF of unextracted wiring at rf would detune the match.
     - serious
     - Not built yet. Every figure is marked as a schematic figure.
     - pending rows drawn_core and layout_fault
