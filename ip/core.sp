* Bilowa core

.subckt core rf det a1 a2 sl vbd vref vbl vblf vbt vcl vdd vss

* detector
Xdet rf det vbd vdd vss detector

* three stages, each held by its servo
* Stage 1 takes its own filtered source bias, and stages 2 and 3 share another.
Xstage1 det a1 vs1 vbl vcl vdd vss gain_stage
Xservo1 a1 vref vs1 vbt vdd vss servo
Xstage2 a1 a2 vs2 vblf vcl vdd vss gain_stage
Xservo2 a2 vref vs2 vbt vdd vss servo
Xstage3 a2 sl vs3 vblf vcl vdd vss gain_stage
Xservo3 sl vref vs3 vbt vdd vss servo

.ends core
