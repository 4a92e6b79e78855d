* Bilowa input match

.subckt match rfin rf vdd vss

* bond pad
Xpad rfin bondpad
* the kit pad cell has no capacitance, 60 fF is the estimate for an 80 um TopMetal2 pad
Cpad rfin vss 60f

* DC block at the pad, 5 pF with its bottom plate on the pad side
* The antenna side stays at ground, and the rest of the match sits at vdd.
XCblk rfin sh1 cap_cmim w=57.7u l=57.7u
Cw_blk rfin vss 33f

* shunt coil to vdd, R for Q = 15 at 2.4 GHz
* Returning the coil to vdd ties rf, and with it the coupling cap's far side, to the supply
* at baseband. The detector gate then follows its source through both of its paths, so supply
* ripple reaches det only through the vbd reference.
Lsh sh1 sh2 2.7n
Rsh sh2 vdd 2.71

* series coil, R for Q = 15 at 2.4 GHz
* 0.4 nH above sizing/match.py's value. It centred the s11 minimum at 2.40 GHz before the vbd
* reference went to 18 um, and the minimum now sits at 2.37 to 2.39 GHz (design notes).
Lser sh1 ser1 23.8n
Rser ser1 rf 23.93

* estimated wire load on rf
Cw_rf rf vss 20f

.ends match
