Bilowa slicer rest offset and servo headroom

.include ip/bilowa.sp

* device under test, antenna port terminated
Xdut rfin wake ibias vdd vss bilowa
Rs rfin vss 50

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

.control
op

* slicer input over its threshold
let slicer_offset_mv = (v(xdut.sl) - v(xdut.vth))*1e3
print slicer_offset_mv

* servo outputs and their distance to the OTA output limits
* The limits are taken 4 UT at 70 C (118 mV) inside vss and inside the tail node. The tail
* nodes carry the extracted core's flat names.
let vs1_mv = v(xdut.xcore.vs1)*1e3
let vs2_mv = v(xdut.xcore.vs2)*1e3
let vs3_mv = v(xdut.xcore.vs3)*1e3
let margin1_mv = min(vs1_mv - 118, (v(xdut.xcore.xservo1_tail) - v(xdut.xcore.vs1))*1e3 - 118)
let margin2_mv = min(vs2_mv - 118, (v(xdut.xcore.xservo2_tail) - v(xdut.xcore.vs2))*1e3 - 118)
let margin3_mv = min(vs3_mv - 118, (v(xdut.xcore.xservo3_tail) - v(xdut.xcore.vs3))*1e3 - 118)
print vs1_mv vs2_mv vs3_mv margin1_mv margin2_mv margin3_mv

* chain rest levels
let det_mv = v(xdut.det)*1e3
let a1_mv = v(xdut.a1)*1e3
let a2_mv = v(xdut.a2)*1e3
let sl_mv = v(xdut.sl)*1e3
let vref_mv = v(xdut.vref)*1e3
let vth_mv = v(xdut.vth)*1e3
print det_mv a1_mv a2_mv sl_mv vref_mv vth_mv
.endc

.end
