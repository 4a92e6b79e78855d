Bilowa model block: three gain stages with their servos

.include header.spice
.include cells.spice

* bias tree and host current
Xbias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss bias
Ib vdd ibias 100n
Rb vdd ibias 100meg
Vdd vdd vss {vdd}
Vss vss 0 0

* stages on their own input sources, bias lines as in the core
* Each output carries the next stage's input device.
Vstep1 x1 vref pwl(0 0 1u 0 1.02u 30m 6u 30m 6.02u 0 13u 0 13.02u -70m 18u -70m 18.02u 0)
Vin1 in1 x1 dc 0 ac 1
Xstage1 in1 out1 vs1 vbl vcl vdd vss gain_stage
Xservo1 out1 vref vs1 vbt vdd vss servo
XMnext1 vdd out1 vss vss sg13_lv_nmos w=5u l=4u ng=5

Vstep2 x2 vref pwl(0 0 1u 0 1.02u 30m 6u 30m 6.02u 0 13u 0 13.02u -70m 18u -70m 18.02u 0)
Vin2 in2 x2 dc 0 ac 1
Xstage2 in2 out2 vs2 vblf vcl vdd vss gain_stage
Xservo2 out2 vref vs2 vbt vdd vss servo
XMnext2 vdd out2 vss vss sg13_lv_nmos w=5u l=4u ng=5

Vstep3 x3 vref pwl(0 0 1u 0 1.02u 30m 6u 30m 6.02u 0 13u 0 13.02u -70m 18u -70m 18.02u 0)
Vin3 in3 x3 dc 0 ac 1
Xstage3 in3 out3 vs3 vblf vcl vdd vss gain_stage
Xservo3 out3 vref vs3 vbt vdd vss servo
Csl out3 vss 30f

.control
op
let rest1_mv = (v(out1) - v(vref))*1e3
let rest2_mv = (v(out2) - v(vref))*1e3
let rest3_mv = (v(out3) - v(vref))*1e3
let vref_v = v(vref)
print rest1_mv rest2_mv rest3_mv vref_v

* input noise of each stage
noise v(out1) Vin1 dec 20 10 1meg
setplot noise1
wrdata noise1.txt inoise_spectrum
noise v(out2) Vin2 dec 20 10 1meg
setplot noise3
wrdata noise2.txt inoise_spectrum
noise v(out3) Vin3 dec 20 10 1meg
setplot noise5
wrdata noise3.txt inoise_spectrum

* servo range: the input offset each servo still holds
dc Vin1 -60m 60m 1m
let hold1 = v(out1) - v(vref)
wrdata range1.txt hold1
dc Vin2 -60m 60m 1m
let hold2 = v(out2) - v(vref)
wrdata range2.txt hold2
dc Vin3 -60m 60m 1m
let hold3 = v(out3) - v(vref)
wrdata range3.txt hold3

* swing and recovery on input steps of 5 us, +30 mV then -70 mV
save out1 out2 out3 vref
tran 2n 26u 0 10n
let swing1 = v(out1) - v(vref)
let swing2 = v(out2) - v(vref)
let swing3 = v(out3) - v(vref)
linearize swing1 swing2 swing3
wrdata steps.txt swing1 swing2 swing3
.endc

.end
