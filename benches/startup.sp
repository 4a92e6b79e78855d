Bilowa power-up settling

.include ip/bilowa.sp

* device under test, antenna port terminated
Xdut rfin wake ibias vdd vss bilowa
Rs rfin vss 50

* supply ramps in 100 us, host current from the start
* The DC value serves the operating point alone. The transient starts from an operating point
* with the supply at 0 V, in which the host current already flows and the bias gate-line filter
* is already charged.
Vdd vdd vss dc {vdd} pwl(0 0 100u {vdd})
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

.control
save xdut.sl xdut.vth vdd vdd#branch

* final supply current from the operating point
* The operating point stands for the end of settling, because a slow bias filter can still be
* moving at the end of the transient, where its own value would look settled.
op
let idd_op = -i(vdd)
set idd_final = "$&idd_op"

* Hold the step to 1 us and tighten the truncation error, because the slicer's first edge at
* the end of settling kicks the match's coils and stopped the run with 'timestep too small'.
option trtol=1
tran 10u 60m 0 1u

* last entry into the 40 mV window around the threshold
let err = abs(v(xdut.sl) - v(xdut.vth))
meas tran t_in when err=0.04 fall=last
meas tran err_end find err at=60m
let sl_settle_ms = t_in*1e3
if err_end ge 0.04
  let sl_settle_ms = 1000
end

* last entry into 2% of the final supply current
let supply_err = abs(-i(vdd)/$idd_final - 1)
meas tran t_supply when supply_err=0.02 fall=last
meas tran supply_err_end find supply_err at=60m
let supply_settle_ms = t_supply*1e3
if supply_err_end ge 0.02
  let supply_settle_ms = 1000
end
let supply_final_ua = $idd_final*1e6

* settled when both are
let settle_ms = sl_settle_ms
if supply_settle_ms gt sl_settle_ms
  let settle_ms = supply_settle_ms
end
print sl_settle_ms supply_settle_ms settle_ms supply_final_ua
.endc

.end
