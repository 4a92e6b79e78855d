Bilowa idle supply power

.include ip/bilowa.sp

* device under test, antenna port terminated
Xdut rfin wake ibias vdd vss bilowa
Rs rfin vss 50

* supplies and host bias, counted in the supply current
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

.control
tran 0.1u 200u
meas tran idd avg i(Vdd) from=100u to=200u
meas tran vsup avg v(vdd) from=100u to=200u
let power_uw = -idd*vsup*1e6
meas tran wake_v max v(wake) from=100u to=200u
print power_uw
.endc

.end
