Bilowa servo OTA offset at its rest point

* device under test, its supply through a probe for the tail current
Xdut inp inn vs vbt vdut vss servo
Vtail vdd vdut 0

* vbt from a ten-finger PMOS diode on 35 nA, as XMp5 in the bias tree
XMp5 vbt vbt vdd vdd sg13_lv_pmos w=10u l=10u ng=10
Ibt vbt vss 35n

* inputs through source resistors, inn at the vref level, inp swept around it
Vref ref vss 0.33
Rinn ref inn 100k
Vin in vss 0.33
Rinp in inp 100k

* output held at its rest level, so that this source carries the output current
Vvs vs vss 0.45

* supplies
Vdd vdd vss {vdd}
Vss vss 0 0

.control
dc Vin 0.29 0.37 0.1m

* input difference and output current, out of the OTA into vs
let vdiff = v(inp) - v(inn)
let iout = i(vvs)
let gm = deriv(iout)

* offset where the output current crosses zero
meas dc offset_v find vdiff when iout=0
let offset_mv = offset_v*1e3
let offset_abs_mv = abs(offset_mv)

* transconductance and tail current at zero input difference
meas dc gm_s find gm when vdiff=0
meas dc tail_a find i(vtail) when vdiff=0
let gm_ns = gm_s*1e9
let tail_na = tail_a*1e9
print offset_mv offset_abs_mv gm_ns tail_na
.endc

.end
