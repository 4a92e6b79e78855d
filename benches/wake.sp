Bilowa wake bit on one 100 kbps mark and space at -40 dBm

.include ip/amp.sp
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

.control
save wake vdd
tran 20p 10.5u 0 20p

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
.endc

.end
