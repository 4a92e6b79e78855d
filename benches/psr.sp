Bilowa supply rejection referred to det

.include ip/bilowa.sp

* device under test
Xdut rfin wake ibias vdd vss bilowa

* supplies and host bias
Vdd vdd vss dc {vdd} ac 0
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

* 50 ohm port
Vs src 0 dc 0 ac 0
Rs src rfin 50

.control
* ripple on vdd, port terminated
alter vdd acmag = 1
ac dec 40 500 500k
let sl_supply = v(xdut.sl)
let det_supply = v(xdut.det)

* chain gain from the port
alter vdd acmag = 0
alter vs acmag = 1
ac dec 40 500 500k
let gain = v(xdut.sl)/v(xdut.det)

* rejection referred to det, worst over 1 to 200 kHz
let psr = db(gain) - db(ac1.sl_supply)
let det_psr = -db(ac1.det_supply)
wrdata psr.txt psr det_psr
meas ac psr_db min psr from=1e3 to=200e3
meas ac psr_1k find psr at=1e3
meas ac psr_10k find psr at=10e3
meas ac psr_100k find psr at=100e3
meas ac det_psr_100k find det_psr at=100e3
.endc

.end
