* Bilowa offset servo

.subckt servo inp inn vs vbt vdd vss

* tail, 1/33 of the 35 nA vbt reference
XMt tail vbt vdd vdd sg13_lv_pmos w=0.3u l=10u

* input pair, two halves a side, placed ABBA
XMa1 m inp tail vdd sg13_lv_pmos w=2u l=8u
XMb1 vs inn tail vdd sg13_lv_pmos w=2u l=8u
XMb2 vs inn tail vdd sg13_lv_pmos w=2u l=8u
XMa2 m inp tail vdd sg13_lv_pmos w=2u l=8u

* mirror load, three 0.3u x 10u in series a side
* The stack gives W/L of 1/100, which keeps the diode near saturation at 0.4 nA, with six
* times the area of one minimum device for matching. The kit models stop at l=10u.
* Hot and fast, an NMOS this long still carries about 0.2 nA at zero gate voltage, so the
* diode drops only 2 UT there and the servo takes a few mV of systematic offset.
XMm1a m m m1 vss sg13_lv_nmos w=0.3u l=10u
XMm1b m1 m m3 vss sg13_lv_nmos w=0.3u l=10u
XMm1c m3 m vss vss sg13_lv_nmos w=0.3u l=10u
XMm2a vs m m2 vss sg13_lv_nmos w=0.3u l=10u
XMm2b m2 m m4 vss sg13_lv_nmos w=0.3u l=10u
XMm2c m4 m vss vss sg13_lv_nmos w=0.3u l=10u

* integrating capacitor, 30 pF on a 1 nA tail
XCint vs vss cap_cmim w=141u l=141u

* wire loads
Cw_tail tail vss 5f
Cw_m m vss 5f

.ends servo
