Bilowa model block: the three gain stages in cascade

.include header.spice
.include cells.spice

* bias tree and host current
Xbias ibias vbd vbl vblf vbt vbc vref vth vcl vdd vss bias
Ib vdd ibias 100n
Rb vdd ibias 100meg
Vdd vdd vss {vdd}
Vss vss 0 0

* stages wired as in the core, driven through the detector's output resistance
* Stages 2 and 3 share vblf, and the third output couples back into it, so each stage's
* small-signal gain is taken in place.
Vin src vref dc 0 ac 1
Rdet src det 25k
Xstage1 det a1 vs1 vbl vcl vdd vss gain_stage
Xservo1 a1 vref vs1 vbt vdd vss servo
Xstage2 a1 a2 vs2 vblf vcl vdd vss gain_stage
Xservo2 a2 vref vs2 vbt vdd vss servo
Xstage3 a2 sl vs3 vblf vcl vdd vss gain_stage
Xservo3 sl vref vs3 vbt vdd vss servo

* slicer input and wire loads as in the receiver
Xslicer sl vth wake vbc vdd vss slicer
Cw_sl sl vss 10f

.control
ac dec 40 10 100meg
let gain1 = db(v(a1)/v(det))
let gain2 = db(v(a2)/v(a1))
let gain3 = db(v(sl)/v(a2))
wrdata cascade_ac.txt gain1 gain2 gain3
let chain = db(v(sl)/v(det))
meas ac cascade_db find chain at=10e3
.endc

.end
