* Bilowa offset servo

.subckt servo inp inn vs vbt vdd vss

* tail, two fingers of the 35 nA vbt reference, 7 nA
XMt tail vbt vdd vdd sg13_lv_pmos w=2u l=10u ng=2

* input pair, two halves a side, placed ABBA
XMa1 m inp tail vdd sg13_lv_pmos w=2u l=8u
XMb1 vs inn tail vdd sg13_lv_pmos w=2u l=8u
XMb2 vs inn tail vdd sg13_lv_pmos w=2u l=8u
XMa2 m inp tail vdd sg13_lv_pmos w=2u l=8u

* mirror load, four 0.3u x 10u in series a side
* The stack gives W/L of 1/133, so the diode still drops 4 UT at fast and 70 C. A three-high
* stack at half the current dropped 2.9 UT there, left saturation, and held every stage
* 3.5 mV above vref. The kit models stop at l=10u.
XMm1a m m m1 vss sg13_lv_nmos w=0.3u l=10u
XMm1b m1 m m3 vss sg13_lv_nmos w=0.3u l=10u
XMm1c m3 m m5 vss sg13_lv_nmos w=0.3u l=10u
XMm1d m5 m vss vss sg13_lv_nmos w=0.3u l=10u
XMm2a vs m m2 vss sg13_lv_nmos w=0.3u l=10u
XMm2b m2 m m4 vss sg13_lv_nmos w=0.3u l=10u
XMm2c m4 m m6 vss sg13_lv_nmos w=0.3u l=10u
XMm2d m6 m vss vss sg13_lv_nmos w=0.3u l=10u

* integrating capacitor, 45 pF on a 7 nA tail
XCint vs vss cap_cmim w=173u l=173u

.ends servo
