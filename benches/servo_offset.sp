Bilowa servo OTA offset at its rest point

* device under test, its supply through a probe for the tail current
Xdut inp inn vs vbt vdut vss servo
Vtail vdd vdut 0

* vbt from a ten-finger PMOS diode on 35 nA, as XMp5 in the bias tree
XMp5 vbt vbt vdd vdd sg13_lv_pmos w=10u l=10u ng=10
Ibt vbt vss 35n

* inputs through source resistors, inn at vref from a replica diode, inp swept around it
XMr ref ref vss vss sg13_lv_nmos w=1.4u l=4u
Iref vdd ref 260n
Rinn ref inn 100k
Vin in ref 0
Rinp in inp 100k

* output held at its rest level by a replica of M4 and its resistor at 0.3 uA
* The rest level moves from about 0.22 V at fast to 0.46 V at slow, and the mirror's output
* voltage sets part of the offset, so it must follow the corner. Vvs carries the output current.
XM4r vsr vsr s4r vss sg13_lv_nmos w=4u l=4u ng=4
XR4r s4r vss vss rhigh w=0.5u l=110u
I4r vdd vsr 0.3u
Vvs vs vsr 0

* supplies
Vdd vdd vss {vdd}
Vss vss 0 0

.control
dc Vin -0.04 0.04 0.1m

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
