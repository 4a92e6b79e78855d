Bilowa Manchester 1 then 0 at 100 kbps and -45 dBm

.include ip/bilowa.sp

* device under test
Xdut rfin wake ibias vdd vss bilowa
Cload wake vss 10f

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

* 2.4 GHz carrier keyed mark, space, space, mark with 50 ns edges
* -45 dBm available from 50 ohm is 3.557 mV of source amplitude.
Venv env 0 pwl(0 0 0.5u 0 0.55u 3.557m 5.5u 3.557m 5.55u 0 15.5u 0 15.55u 3.557m 20.5u 3.557m)
Bsrc src 0 v = v(env)*sin(2*3.14159265358979*2.4e9*time)
Rs src rfin 50

* trapezoidal steps under the carrier, as in the wake bench
.option method=trap

.control
save wake vdd

* run from the operating point
* The 2 ns limit binds only in the spaces, as in the wake bench.
tran 20p 20.5u 0 2n

* wake level at the end of each half-bit, on its correct side
let wake_frac = v(wake)/v(vdd)
meas tran h1 find wake_frac at=5.5u
meas tran h2 find wake_frac at=10.5u
meas tran h3 find wake_frac at=15.5u
meas tran h4 find wake_frac at=20.5u
let chip_margin = min(min(h1, 1 - h2), min(1 - h3, h4))
print chip_margin
.endc

.end
