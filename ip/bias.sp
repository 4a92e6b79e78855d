* Bilowa bias tree

.subckt bias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss

* host current, 100 nA into the input diode
XMn0 ibias ibias vss vss sg13_lv_nmos w=4u l=10u ng=4

* stage source reference, one 0.26 uA finger of M2
* The mirror outputs run 1.3x their width ratio, because their drains sit far above the input diode.
XMn1 vblr ibias vss vss sg13_lv_nmos w=8u l=10u ng=8
XMp1 vblr vblr vdd vdd sg13_lv_pmos w=1u l=10u

* vref replica at the M1 finger density
XMp3 vref vblr vdd vdd sg13_lv_pmos w=1u l=10u
XMr vref vref vss vss sg13_lv_nmos w=1.4u l=4u

* vth replica, wider than the vref replica at the same current, X near 25 mV below vref
XMp4 vth vblr vdd vdd sg13_lv_pmos w=1u l=10u
XMth vth vth vss vss sg13_lv_nmos w=2.1u l=4u

* detector reference, 1 uA, half of the detector fingers
* No cap on vbd: with one, the gate's return path after a mark has a 1 us pole.
XMn2 vbd ibias vss vss sg13_lv_nmos w=28u l=10u ng=28
XMp2 vbd vbd vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* servo tail reference, 35 nA in ten fingers
XMn3 vbt ibias vss vss sg13_lv_nmos w=1u l=10u
XMp5 vbt vbt vdd vdd sg13_lv_pmos w=10u l=10u ng=10

* clamp gate, ten clamp fingers on three vbt fingers (11 nA), standing on vref
XMp7 vcl vbt vdd vdd sg13_lv_pmos w=3u l=10u ng=3
XMcl vcl vcl vref vss sg13_lv_nmos w=10u l=4u ng=10
XCvcl vcl vdd cap_cmim w=20u l=20u

* slicer reference, 70 nA, where the slicer was sized for 50 nA a unit
XMn4 vbc ibias vss vss sg13_lv_nmos w=2u l=10u ng=2
XMp6 vbc vbc vdd vdd sg13_lv_pmos w=1u l=8u

* filtered source bias, stage 1 on its own line, stages 2 and 3 on another
* The later stages' outputs couple into their source gates, and on a line shared with stage 1
* that closes a loop around the whole chain, so each line hangs behind its own 10 Mohm.
* M2 gates draw no current, so the filters cost no headroom and take the XMp1 noise off stage 1.
XRs1 vblr s1 vss rhigh w=0.5u l=1700u
XRs2 s1 vbl vss rhigh w=0.5u l=1700u
XCvbl vbl vdd cap_cmim w=58u l=58u
XRf1 vblr f1 vss rhigh w=0.5u l=1700u
XRf2 f1 vblf vss rhigh w=0.5u l=1700u
XCvblf vblf vdd cap_cmim w=58u l=58u

* decoupling
XCvblr vblr vdd cap_cmim w=80u l=80u
XCvref vref vss cap_cmim w=20u l=20u
XCvth vth vss cap_cmim w=20u l=20u

.ends bias
