Bilowa power-up settling

.include ip/bilowa.sp

* device under test, antenna port terminated
Xdut rfin wake ibias vdd vss bilowa
Rs rfin vss 50

* supply ramps in 100 us, host bias follows it
Vdd vdd vss pwl(0 0 100u {vdd})
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

.control
save xdut.sl xdut.vth vdd

* Hold the step to 1 us and tighten the truncation error, because the slicer's first edge at
* the end of settling kicks the match's coils and stopped the run with 'timestep too small'.
option trtol=1
tran 10u 60m 0 1u

* last entry into the 40 mV window around the threshold
let err = abs(v(xdut.sl) - v(xdut.vth))
meas tran t_in when err=0.04 fall=last
meas tran err_end find err at=60m
let settle_ms = t_in*1e3
if err_end ge 0.04
  let settle_ms = 1000
end
print settle_ms
.endc

.end
