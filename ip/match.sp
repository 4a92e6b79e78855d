* Bilowa input match

.subckt match rfin rf vss

* bond pad
Xpad rfin bondpad
* the kit pad cell has no capacitance, 60 fF is the estimate for an 80 um TopMetal2 pad
Cpad rfin vss 60f

* shunt coil at the pad, R for Q = 15 at 2.4 GHz
* 4.8 nH cancels the pad and the capacitive rest of the series arm, which lifts its real part to 50 ohm
Lsh rfin sh1 4.8n
Rsh sh1 sh2 4.83
* 5 pF DC block keeps the shunt coil off the 10 kHz test path. At +-10 % it moves the branch by 1.3 ohm only.
XCsh sh2 vss cap_cmim w=57.7u l=57.7u

* series coil, R for Q = 15 at 2.4 GHz
* 23.9 nH is just short of resonating the 152 fF input of the extracted core, and the coil carries baseband to the gate
Lser rfin ser1 23.9n
Rser ser1 rf 24.03

* estimated wire load on rf
Cw_rf rf vss 20f

.ends match
