Bilowa gain stage gain and pole

* stage with its servo, as in the amp
Xstage in out vs vbl vcl vdd vss gain_stage
Xservo out vref vs vbt vdd vss servo

* bias from diodes as in the bias tree
* Current sources stand in for the host mirrors, so only the drawn cells are simulated.
XMp1 vbl vbl vdd vdd sg13_lv_pmos w=1u l=10u
Ibl vbl vss 260n
Cbl vbl vdd 5p
XMr vref vref vss vss sg13_lv_nmos w=1.4u l=4u
Iref vdd vref 260n
Cref vref vss 0.6p
XMp5 vbt vbt vdd vdd sg13_lv_pmos w=10u l=10u ng=10
Ibt vbt vss 35n
XMcl vcl vcl vref vss sg13_lv_nmos w=10u l=4u ng=10
Icl vdd vcl 10.5n
Ccl vcl vdd 0.6p

* supplies
Vdd vdd vss {vdd}
Vss vss 0 0

* detector output resistance, small signal in series
Vin src vref dc 0 ac 1
Rdet src in 20k

* next stage input device
XMnext vdd out vss vss sg13_lv_nmos w=5u l=4u ng=5

.control
ac dec 40 100 100meg

* gain from in to out
let gain = db(v(out)/v(in))
meas ac gain_db find gain at=10e3
let rel = gain - gain_db + 3
meas ac f_pole when rel=0 fall=1 from=10e3
let f_pole_khz = f_pole/1e3
print f_pole_khz
.endc

.end
