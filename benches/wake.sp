Bilowa wake bit on one 100 kbps mark and space at -40 dBm

.include ip/bilowa.sp

* device under test
Xdut rfin wake ibias vdd vss bilowa
Cload wake vss 10f

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

* 2.4 GHz carrier keyed by a 50 ns edge envelope
* -40 dBm available from 50 ohm is 6.32 mV of source amplitude.
Venv env 0 pwl(0 0 0.5u 0 0.55u 6.325m 5.5u 6.325m 5.55u 0)
Bsrc src 0 v = v(env)*sin(2*3.14159265358979*2.4e9*time)
Rs src rfin 50

* trapezoidal steps under the carrier
* At the step that the error control takes, Gear's damping reads the detector step 7 to 10% below
* a 5 ps reference, and trapezoidal steps read it within 4% (design notes, Carrier integration).
.option method=trap

.control
save wake vdd xdut.det xdut.a1 xdut.a2 xdut.sl

* run from the operating point
* The 2 ns limit binds only at rest and in the space, and the truncation-error control sets the
* step under the carrier.
tran 20p 10.5u 0 2n

* wake at the end of the mark and of the space
let wake_frac = v(wake)/v(vdd)
meas tran high_frac find wake_frac at=5.5u
meas tran low_frac find wake_frac at=10.5u

* delay to wake high and recovery from the end of the mark to wake low
* Take both from the sampled bit, so that a bit that never falls still reports its levels.
let high = wake_frac gt 0.5
let t_first = vecmin(high*time + (1 - high)*1)
let t_last = vecmax(high*time)
let delay_us = (t_first - 0.525u)*1e6
let recovery_us = (t_last - 5.525u)*1e6
print delay_us recovery_us

* chain extremes during the mark, in mV from rest
meas tran det_rest avg v(xdut.det) from=0.3u to=0.5u
meas tran a1_rest avg v(xdut.a1) from=0.3u to=0.5u
meas tran a2_rest avg v(xdut.a2) from=0.3u to=0.5u
meas tran sl_rest avg v(xdut.sl) from=0.3u to=0.5u
meas tran a1_low min v(xdut.a1) from=0.5u to=5.55u
meas tran a1_high max v(xdut.a1) from=0.5u to=5.55u
meas tran a2_low min v(xdut.a2) from=0.5u to=5.55u
meas tran a2_high max v(xdut.a2) from=0.5u to=5.55u
meas tran sl_low min v(xdut.sl) from=0.5u to=5.55u
meas tran sl_high max v(xdut.sl) from=0.5u to=5.55u
let a1_down_mv = (a1_rest - a1_low)*1e3
let a1_up_mv = (a1_high - a1_rest)*1e3
let a2_down_mv = (a2_rest - a2_low)*1e3
let a2_up_mv = (a2_high - a2_rest)*1e3
let sl_down_mv = (sl_rest - sl_low)*1e3
let sl_up_mv = (sl_high - sl_rest)*1e3
print a1_down_mv a1_up_mv a2_down_mv a2_up_mv sl_down_mv sl_up_mv

* detector tail 3 us after the mark
meas tran det_mark avg v(xdut.det) from=5u to=5.5u
meas tran det_late avg v(xdut.det) from=8.45u to=8.6u
let det_step_mv = (det_mark - det_rest)*1e3
let det_tail_uv = (det_late - det_rest)*1e6
print det_step_mv det_tail_uv
.endc

.end
