Bilowa model block: match and detector

.include header.spice
.include cells.spice

* bias tree and host current
Xbias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss bias
Ib vdd ibias 100n
Rb vdd ibias 100meg
Vdd vdd vss {vdd}
Vss vss 0 0

* port, match and detector, loaded by the first stage with its servo
Venv env 0 pwl(0 0 0.1u 0 0.15u 3.557m)
Bsrc src 0 v = v(env)*sin(2*3.14159265358979*2.4e9*time)
Rs src rfin 50
Xmatch rfin rf vdd vss match
Xdet rf det vbd vdd vss detector
Xstage1 det a1 vs1 vbl vcl vdd vss gain_stage
Xservo1 a1 vref vs1 vbt vdd vss servo

* small-signal current into det, for its output pole
Iprobe vss det dc 0 ac 1

* trapezoidal steps under the tone, as in the receiver's carrier benches
.option method=trap

.control
op
let offset_mv = (v(det) - v(vref))*1e3
print offset_mv

* det impedance
ac dec 40 100 100meg
let impedance = mag(v(det))
wrdata det_ac.txt impedance

* noise at det
noise v(det) Iprobe dec 20 10 1meg
setplot noise1
wrdata det_noise.txt onoise_spectrum

* det step on a continuous -45 dBm tone, averaged as in the sens bench
save det
tran 20p 1.5u 0 20p
meas tran det_rest avg v(det) from=0 to=0.1u
meas tran det_on avg v(det) from=1.0u to=1.5u
let responsivity = (det_on - det_rest)/31.62e-9
print responsivity
.endc

.end
