Bilowa core chain gain and passband

* device under test
Xdut rf det a1 a2 sl vbd vref vbl vblf vbt vcl vdd vss core

* bias lines from diodes as in the bias tree
* Current sources stand in for the host mirrors, so only the drawn core is simulated.
XMbl vbl vbl vdd vdd sg13_lv_pmos w=1u l=10u
Ibl vbl vss 260n
Cbl vbl vdd 5p
XMblf vblf vblf vdd vdd sg13_lv_pmos w=1u l=10u
Iblf vblf vss 260n
Cblf vblf vdd 5p
XMref vref vref vss vss sg13_lv_nmos w=1.4u l=4u
Iref vdd vref 260n
XMbt vbt vbt vdd vdd sg13_lv_pmos w=10u l=10u ng=10
Ibt vbt vss 35n
XMcl vcl vcl vref vss sg13_lv_nmos w=10u l=4u ng=10
Icl vdd vcl 10.5n
XMbd vbd vbd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
Ibd vbd vss 1u

* supplies
Vdd vdd vss {vdd}
Vss vss 0 0

* 50 ohm port at rf, small signal injected into det
Rrf rf vss 50
Vin src vss dc 0 ac 1m
Cin src det 1p

* slicer input
Csl sl vss 20f

.control
ac dec 20 10 10meg

* gain from det to sl
let gain = db(v(sl)/v(det))
meas ac gain_db find gain at=10e3
meas ac peak_db max gain
let rel = gain - peak_db + 3
meas ac f_low when rel=0 cross=1
meas ac f_high when rel=0 cross=last
let f_low_khz = f_low/1e3
let f_high_khz = f_high/1e3
print f_low_khz f_high_khz
.endc

.end
