Bilowa raw wake bit on one 10 kbps packet at -45 dBm, det driven by a current step

* receiver of ip/bilowa.sp, with det brought out to the deck
Xmatch rfin rf vdd vss match
Xcore rf det a1 a2 sl vbd vref vbl vblf vbt vcl vdd vss core
Xslicer sl vth wake vbc vdd vss slicer
Xbias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss bias
Cw_sl sl vss 10f
Cw_vref vref vss 30f
Cload wake vss 12f

* supplies and host bias
Vdd vdd vss {vdd}
Vss vss 0 0
Ib vdd ibias 100n
Rb vdd ibias 100meg

* 50 ohm port with a -45 dBm tone, switched off by Von after the tone run
Venv env 0 pwl(0 0 0.1u 0 0.15u 3.557m)
Von on 0 dc 1
Bsrc src 0 v = v(env)*v(on)*sin(2*3.14159265358979*2.4e9*time)
Rs src rfin 50

* packet current into det
* Viamp is set so that the current's DC step at det equals the tone's detector step, and
* Vitest carries the trial currents of that search.
Viamp iamp 0 dc 0
Vitest itest 0 dc 0
Bdet 0 det i = v(key)*v(iamp) + v(itest)

* shipped pattern 64'h999a_6a9a_5965_6a56 at 50 us a chip from 100 us, 50 ns edges
Vkey key 0 pwl(
+ 0u 0 100u 0 100.05u 1 150u 1 150.05u 0 250u 0 250.05u 1 350u 1 350.05u 0 450u 0 450.05u 1
+ 550u 1 550.05u 0 650u 0 650.05u 1 750u 1 750.05u 0 800u 0 800.05u 1 850u 1 850.05u 0 950u 0
+ 950.05u 1 1050u 1 1050.05u 0 1100u 0 1100.05u 1 1150u 1 1150.05u 0 1200u 0 1200.05u 1 1250u 1
+ 1250.05u 0 1300u 0 1300.05u 1 1350u 1 1350.05u 0 1450u 0 1450.05u 1 1550u 1 1550.05u 0
+ 1600u 0 1600.05u 1 1650u 1 1650.05u 0 1750u 0 1750.05u 1 1800u 1 1800.05u 0 1850u 0
+ 1850.05u 1 1950u 1 1950.05u 0 2050u 0 2050.05u 1 2100u 1 2100.05u 0 2150u 0 2150.05u 1
+ 2250u 1 2250.05u 0 2350u 0 2350.05u 1 2400u 1 2400.05u 0 2450u 0 2450.05u 1 2500u 1
+ 2500.05u 0 2550u 0 2550.05u 1 2650u 1 2650.05u 0 2700u 0 2700.05u 1 2750u 1 2750.05u 0
+ 2800u 0 2800.05u 1 2850u 1 2850.05u 0 2950u 0 2950.05u 1 3000u 1 3000.05u 0 3050u 0
+ 3050.05u 1 3100u 1 3100.05u 0 3150u 0 3150.05u 1 3250u 1 3250.05u 0)

* trapezoidal steps under the tone, as in the sens bench
.option method=trap

.control
save det wake key

* detector step on a continuous -45 dBm tone, as in the sens bench
tran 20p 1.5u 0 20p
meas tran det_rest avg v(det) from=0 to=0.1u
meas tran det_on avg v(det) from=1.0u to=1.5u
let det_step_mv = (det_on - det_rest)*1e3
print det_step_mv
set step = "$&det_step_mv"

* current that gives the same step at DC, from two trials
alter von dc=0
op
let rest = v(det)
set rest = "$&rest"
alter vitest dc=1n
op
let trial = 1n*$step*1e-3/(v(det) - $rest)
set trial = "$&trial"
alter vitest dc=$trial
op
let current_na = $trial*$step*1e-3/(v(det) - $rest)*1e9
print current_na
set amp = "$&current_na"
alter vitest dc=0
alter viamp dc=$amp*1e-9

* the packet from the operating point
* The 20 ns limit sets the resolution of the raw bit's edges.
tran 10n 3.5m 0 20n
wrdata key.txt v(key)
wrdata wake.txt v(wake)
.endc

.end
