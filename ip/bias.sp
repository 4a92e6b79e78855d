* Bilowa bias tree

.subckt bias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss

* host current, 100 nA into the input diode
XMn0 ibias ibias vss vss sg13_lv_nmos w=4u l=10u ng=4

* stage source reference, one 0.26 uA finger of M2
* The mirror outputs run 1.3x their width ratio, because their drains sit far above the input diode.
XMn1 vbl ibias vss vss sg13_lv_nmos w=8u l=10u ng=8
XMp1 vbl vbl vdd vdd sg13_lv_pmos w=1u l=10u

* vref replica at the M1 finger density
XMp3 vref vbl vdd vdd sg13_lv_pmos w=1u l=10u
XMr vref vref vss vss sg13_lv_nmos w=1.4u l=10u

* vth replica, 4/3 of the vref width at the same current, X near 20 mV below vref
* The replicas sit in moderate inversion, where a 2x width ratio gave 40 mV at 0 C.
XMp4 vth vbl vdd vdd sg13_lv_pmos w=1u l=10u
XMth vth vth vss vss sg13_lv_nmos w=1.8u l=10u

* detector reference, 0.5 uA, one quarter of the detector fingers
XMn2 vbd ibias vss vss sg13_lv_nmos w=14u l=10u ng=14
XMp2 vbd vbd vdd vdd sg13_lv_pmos w=5u l=1u

* servo tail reference, 35 nA in ten fingers
XMn3 vbt ibias vss vss sg13_lv_nmos w=1u l=10u
XMp5 vbt vbt vdd vdd sg13_lv_pmos w=10u l=10u ng=10

* clamp gate, ten clamp fingers on three vbt fingers (11 nA), standing on vref
XMp7 vcl vbt vdd vdd sg13_lv_pmos w=3u l=10u ng=3
XMcl vcl vcl vref vss sg13_lv_nmos w=10u l=4u ng=10

* slicer reference, 70 nA, where the slicer was sized for 50 nA a unit
XMn4 vbc ibias vss vss sg13_lv_nmos w=2u l=10u ng=2
XMp6 vbc vbc vdd vdd sg13_lv_pmos w=1u l=8u

* filtered source bias for stages 2 and 3
* The later stages' outputs couple into their source gates, and on a shared line that closes a
* loop around the whole chain and drags the upper band edge down, so they hang behind 10 Mohm.
XRf1 vbl f1 vss rhigh w=0.5u l=1700u
XRf2 f1 vblf vss rhigh w=0.5u l=1700u
XCvblf vblf vdd cap_cmim w=58u l=58u

* decoupling
XCvbl vbl vdd cap_cmim w=80u l=80u
XCvbd vbd vdd cap_cmim w=58u l=58u
XCvref vref vss cap_cmim w=20u l=20u
XCvth vth vss cap_cmim w=20u l=20u

.ends bias
