Bilowa sensitivity from noise and responsivity

.include ip/bilowa.sp

* device under test
Xdut rfin wake ibias vdd vss bilowa

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

* 50 ohm port, small-signal source in series with a -45 dBm carrier
Vs src0 0 dc 0 ac 1
Venv env 0 pwl(0 0 0.1u 0 0.15u 3.557m)
Bsrc src src0 v = v(env)*sin(2*3.14159265358979*2.4e9*time)
Rs src rfin 50

* trapezoidal steps under the tone, as in the wake bench
.option method=trap

.control
op
let x_mv = (v(xdut.sl) - v(xdut.vth))*1e3
print x_mv

* chain gain at 10 kHz
ac dec 20 1k 100k
let ratio = mag(v(xdut.sl)/v(xdut.det))
meas ac gain_10k find ratio at=10e3

* output noise at sl, 100 Hz to 1 MHz
noise v(xdut.sl) Vs dec 40 100 1meg
setplot noise1
wrdata noise.txt onoise_spectrum

* detector step on a continuous -45 dBm tone
* det is averaged from 0.9 to 1.4 us after the tone starts, where the responsivity reads 0.09 to
* 0.15% below a 2 us tone's at the three corners.
save xdut.det
tran 20p 1.5u 0 20p
meas tran det_rest avg v(xdut.det) from=0 to=0.1u
meas tran det_on avg v(xdut.det) from=1.0u to=1.5u
let det_step_mv = (det_on - det_rest)*1e3
let resp_v_per_w = (det_on - det_rest)/31.62e-9
print det_step_mv resp_v_per_w
.endc

.end
