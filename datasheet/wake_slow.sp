Bilowa wake waveform on one 100 kbps mark and space at -40 dBm

.include ip/bilowa.sp

* device under test
Xdut rfin wake ibias vdd vss bilowa
Cload wake vss 10f

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

* 2.4 GHz carrier keyed by a 50 ns edge envelope, as in benches/wake.sp
Venv env 0 pwl(0 0 0.5u 0 0.55u 6.325m 5.5u 6.325m 5.55u 0)
Bsrc src 0 v = v(env)*sin(2*3.14159265358979*2.4e9*time)
Rs src rfin 50

* trapezoidal steps under the carrier, as in the wake bench
.option method=trap

.control
* The step limit stays at 20 ps through the space as well. The 10 ns print step only sets the
* grid that linearize samples the waveform onto.
save wake vdd xdut.det xdut.sl xdut.vth
tran 10n 10.5u 0 20p

* wake at the end of the mark and of the space
let wake_frac = v(wake)/v(vdd)
meas tran high_frac find wake_frac at=5.5u
meas tran low_frac find wake_frac at=10.5u

* delay to wake high and recovery to wake low, from the full waveform
let high = wake_frac gt 0.5
let t_first = vecmin(high*time + (1 - high)*1)
let t_last = vecmax(high*time)
let delay_us = (t_first - 0.525u)*1e6
let recovery_us = (t_last - 5.525u)*1e6
print delay_us recovery_us

* slicer input against its threshold at rest and at the end of the space
meas tran sl_rest avg v(xdut.sl) from=0.3u to=0.5u
meas tran vth_rest avg v(xdut.vth) from=0.3u to=0.5u
meas tran sl_end avg v(xdut.sl) from=10.3u to=10.5u
meas tran vth_end avg v(xdut.vth) from=10.3u to=10.5u
let margin_rest_mv = (sl_rest - vth_rest)*1e3
let margin_end_mv = (sl_end - vth_end)*1e3
print margin_rest_mv margin_end_mv

* waveform on a 10 ns grid
linearize v(wake) v(xdut.sl) v(xdut.det) v(xdut.vth)
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(wake) v(xdut.sl) v(xdut.det) v(xdut.vth)
let points = length(time)
print points
.endc

.end
