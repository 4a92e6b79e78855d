* Bilowa bias tree

.subckt bias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss

* host current, 100 nA into the input diode
XMn0 ibias ibias vss vss sg13_lv_nmos w=4u l=10u ng=4

* mirror gate line filter, 18 Mohm and 22 pF, pole near 400 Hz
* The host diode's noise reached vbd seven times over through XMn2 and was a third of the
* noise at sl. Only gate current flows here, under 0.4 mV of drop at fast, so the filter
* costs no headroom and leaves the detector gate's return alone.
XRg1 ibias g1 vss rhigh w=0.5u l=1700u
XRg2 g1 g2 vss rhigh w=0.5u l=1700u
XRg3 g2 g3 vss rhigh w=0.5u l=1700u
XRg4 g3 ibf vss rhigh w=0.5u l=1700u
XCg1 ibf vss cap_cmim w=61u l=61u
XCg2 ibf vss cap_cmim w=61u l=61u
XCg3 ibf vss cap_cmim w=61u l=61u
XCg4 ibf vss cap_cmim w=61u l=61u

* stage source reference, one 0.26 uA finger of M2
* The mirror outputs run 1.3x their width ratio, because their drains sit far above the input diode.
XMn1 vblr ibf vss vss sg13_lv_nmos w=8u l=10u ng=8
XMp1 vblr vblr vdd vdd sg13_lv_pmos w=1u l=10u

* vref replica at the M1 finger density
XMp3 vref vblr vdd vdd sg13_lv_pmos w=1u l=10u
XMr vref vref vss vss sg13_lv_nmos w=1.4u l=4u

* vth replica, wider than the vref replica at the same current, X near 25 mV below vref
XMp4 vth vblr vdd vdd sg13_lv_pmos w=1u l=10u
XMth vth vth vss vss sg13_lv_nmos w=2.1u l=4u

* detector reference, 1 uA, half of the detector fingers
* No cap on vbd: with one, the gate's return path after a mark has a 1 us pole.
* XMp2 is 2 um long, which cuts its flicker noise fourfold. At the detector's W/L it left the
* detector 10% short of twice its current and det 4 mV under vref, which cost 0.8 dB of gain
* at fast, so its width is 18 um and det rests 2 to 5 mV above vref.
XMn2 vbd ibf vss vss sg13_lv_nmos w=28u l=10u ng=28
XMp2 vbd vbd vdd vdd sg13_lv_pmos w=18u l=2u ng=2

* servo tail reference, 35 nA in ten fingers
XMn3 vbt ibf vss vss sg13_lv_nmos w=1u l=10u
XMp5 vbt vbt vdd vdd sg13_lv_pmos w=10u l=10u ng=10

* clamp gate, ten clamp fingers on three vbt fingers (11 nA), standing on vref
XMp7 vcl vbt vdd vdd sg13_lv_pmos w=3u l=10u ng=3
XMcl vcl vcl vref vss sg13_lv_nmos w=10u l=4u ng=10
XCvcl vcl vdd cap_cmim w=20u l=20u

* slicer reference, 70 nA, where the slicer was sized for 50 nA a unit
XMn4 vbc ibf vss vss sg13_lv_nmos w=2u l=10u ng=2
XMp6 vbc vbc vdd vdd sg13_lv_pmos w=1u l=8u

* filtered source bias, stage 1 on its own line, stages 2 and 3 on another
* The later stages' outputs couple into their source gates, and on a line shared with stage 1
* that closes a loop around the whole chain, so each line hangs behind its own 10 Mohm.
* M2 gates draw no current, so the filters cost no headroom and take the XMp1 noise off stage 1.
XRs1 vblr s1 vss rhigh w=0.5u l=1700u
XRs2 s1 vbl vss rhigh w=0.5u l=1700u
* Stage 1's line carries 20 pF, which puts its resistors' noise below 1 kHz.
XCvbl vbl vdd cap_cmim w=58u l=58u
XCvbl2 vbl vdd cap_cmim w=58u l=58u
XCvbl3 vbl vdd cap_cmim w=58u l=58u
XCvbl4 vbl vdd cap_cmim w=58u l=58u
XRf1 vblr f1 vss rhigh w=0.5u l=1700u
XRf2 f1 vblf vss rhigh w=0.5u l=1700u
XCvblf vblf vdd cap_cmim w=58u l=58u

* decoupling
XCvblr vblr vdd cap_cmim w=80u l=80u
XCvref vref vss cap_cmim w=20u l=20u
XCvth vth vss cap_cmim w=20u l=20u

.ends bias
