Bilowa idle supply power by block

* receiver as in bilowa, each leaf cell on its own supply ammeter
* The leaf cells are extracted, and the core's own wiring is estimated below.
Xmatch rfin rf vdd vss match
Xdet rf det vbd vdd_det vss detector
Xstage1 det a1 vs1 vbl vcl vdd_stage1 vss gain_stage
Xservo1 a1 vref vs1 vbt vdd_servo1 vss servo
Xstage2 a1 a2 vs2 vblf vcl vdd_stage2 vss gain_stage
Xservo2 a2 vref vs2 vbt vdd_servo2 vss servo
Xstage3 a2 sl vs3 vblf vcl vdd_stage3 vss gain_stage
Xservo3 sl vref vs3 vbt vdd_servo3 vss servo
Xslicer sl vth wake vbc vdd_slicer vss slicer
Xbias ibias vbd vbl vblf vbt vbc vref vth vcl vdd_bias vss bias

* core wiring from its extraction, and the wire loads of bilowa
Cw_det det vss 2f
Cw_a1 a1 vss 9f
Cw_a2 a2 vss 7f
Cw_sl sl vss 28f
Cw_vref vref vss 30f

* supply ammeters
Vi_det vdd vdd_det 0
Vi_stage1 vdd vdd_stage1 0
Vi_stage2 vdd vdd_stage2 0
Vi_stage3 vdd vdd_stage3 0
Vi_servo1 vdd vdd_servo1 0
Vi_servo2 vdd vdd_servo2 0
Vi_servo3 vdd vdd_servo3 0
Vi_slicer vdd vdd_slicer 0
Vi_bias vdd vdd_bias 0

* supplies and host bias
* The host current is drawn through the bias tree's ammeter, so it is counted in that block.
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd_bias ibias 100n
Rb vdd_bias ibias 100meg
Rs rfin vss 50

.control
tran 0.1u 200u
meas tran vsup avg v(vdd) from=100u to=200u

* supply power of each block
meas tran i_det avg i(Vi_det) from=100u to=200u
meas tran i_stage1 avg i(Vi_stage1) from=100u to=200u
meas tran i_stage2 avg i(Vi_stage2) from=100u to=200u
meas tran i_stage3 avg i(Vi_stage3) from=100u to=200u
meas tran i_servo1 avg i(Vi_servo1) from=100u to=200u
meas tran i_servo2 avg i(Vi_servo2) from=100u to=200u
meas tran i_servo3 avg i(Vi_servo3) from=100u to=200u
meas tran i_slicer avg i(Vi_slicer) from=100u to=200u
meas tran i_bias avg i(Vi_bias) from=100u to=200u
let det_uw = i_det*vsup*1e6
let stage1_uw = i_stage1*vsup*1e6
let stage2_uw = i_stage2*vsup*1e6
let stage3_uw = i_stage3*vsup*1e6
let servo1_uw = i_servo1*vsup*1e6
let servo2_uw = i_servo2*vsup*1e6
let servo3_uw = i_servo3*vsup*1e6
let slicer_uw = i_slicer*vsup*1e6
let bias_uw = i_bias*vsup*1e6
print det_uw stage1_uw stage2_uw stage3_uw servo1_uw servo2_uw servo3_uw slicer_uw bias_uw

* total from the supply, as in the power bench, and the sum of the blocks
meas tran idd avg i(Vdd) from=100u to=200u
let power_uw = -idd*vsup*1e6
let sum_uw = det_uw + stage1_uw + stage2_uw + stage3_uw + servo1_uw + servo2_uw + servo3_uw + slicer_uw + bias_uw
print power_uw sum_uw
.endc

.end
