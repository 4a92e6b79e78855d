Bilowa model block: slicer

.include header.spice
.include cells.spice

* bias tree and host current
Xbias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss bias
Ib vdd ibias 100n
Rb vdd ibias 100meg
Vdd vdd vss {vdd}
Vss vss 0 0

* slicer on a source from vth, steps of 10 mV overdrive each way
Vstep x vth pwl(0 0 1u 0 1.01u 10m 3u 10m 3.01u -10m 8u -10m 8.01u 10m)
Vin in x dc 0
Rin in0 in 10k
Xslicer in0 vth wake vbc vdd vss slicer
Cload wake vss 10f

.control
op
let threshold_mv = (v(vref) - v(vth))*1e3
print threshold_mv

* transfer around the threshold
dc Vin -15m 15m 0.1m
let level = v(wake)/v(vdd)
wrdata slicer_dc.txt level

* delay at 10 mV overdrive
save wake vdd
tran 2n 13u 0 5n
let level = v(wake)/v(vdd)
meas tran t_rise when level=0.5 rise=1 td=3u
meas tran t_fall when level=0.5 fall=1 td=8u
let rise_delay_us = (t_rise - 3.005u)*1e6
let fall_delay_us = (t_fall - 8.005u)*1e6
print rise_delay_us fall_delay_us
.endc

.end
