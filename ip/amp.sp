* Bilowa amplifier with offset servo

.subckt amp in out vref vbl vbt vcl vdd vss
Xstage in out vs vbl vcl vdd vss gain_stage
Xservo out vref vs vbt vdd vss servo
.ends amp
