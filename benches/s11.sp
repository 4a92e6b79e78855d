Bilowa input reflection at 2.4 GHz

.include ip/bilowa.sp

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
ac lin 201 2.2G 2.6G

* reflection from the port voltage, the incident wave is v(src)/2
let s11 = 2*v(rfin)/v(src) - 1
let s11mag = abs(s11)
let s11db = 20*log10(s11mag)
let gain = abs(v(xdut.rf))/abs(v(rfin))
meas ac s11_db find s11db at=2.4e9
meas ac match_gain find gain at=2.4e9

* frequency of least reflection
let s11min = vecmin(s11mag)
let atmin = s11mag le s11min
let f_best_ghz = vecmax(atmin*real(frequency))/1e9
print f_best_ghz
.endc

.end
