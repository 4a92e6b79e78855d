Bilowa model block: the receiver's chain gain on transistors

.include header.spice
.include cells.spice
.include bilowa.sp

* device under test
Xdut rfin wake ibias vdd vss bilowa

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

* 50 ohm port
Vs src 0 dc 0 ac 1
Rs src rfin 50

.control
ac dec 40 1k 100k
let ratio = db(v(xdut.sl)/v(xdut.det))
meas ac gain_db find ratio at=10e3
.endc

.end
