* Bilowa amplifier with offset servo

.subckt amp in out vref vbl vbt vcl vdd vss
Xstage in out vs vbl vcl vdd vss gain_stage
Xservo out vref vs vbt vdd vss servo

* wire loads of the stage and servo, until the drawn cells replace them
Cw_out out vss 5f
Cw_vs vs vss 5f
.ends amp
