Bilowa detector step on a -45 dBm tone

.include ip/match.sp

* match and detector
Xmatch rfin rf vdd vss match
Xdet rf det vbd vdd vss detector

* vbd from the reference diode of the bias tree, with the tree's mirror as a current source
XMp2 vbd vbd vdd vdd sg13_lv_pmos w=10u l=1u ng=2
Ibd vbd vss 1u

* next stage input device, drain current through Vstage
XMstage stage det vss vss sg13_lv_nmos w=5u l=4u ng=5
Vstage vdd stage 0

* supplies
Vdd vdd vss {vdd}
Vss vss 0 0

* 50 ohm port, -45 dBm carrier from 0.1 us with a 50 ns edge
Venv env 0 pwl(0 0 0.1u 0 0.15u 3.557m)
Bsrc src 0 v = v(env)*sin(2*3.14159265358979*2.4e9*time)
Rs src rfin 50

* trapezoidal steps under the tone, as in the receiver's carrier benches
.option method=trap

.control
save det rf
tran 20p 1.5u 0 20p

* step of the mean output, and the carrier that reaches the detector
meas tran det_rest avg v(det) from=0 to=0.1u
meas tran det_on avg v(det) from=1.2u to=1.5u
meas tran rf_peak max v(rf) from=1.2u to=1.5u
let det_step_mv = (det_on - det_rest)*1e3
let rf_peak_mv = rf_peak*1e3
print det_step_mv rf_peak_mv
.endc

.end
