* Bilowa gain stage

.subckt gain_stage in out vs vbl vcl vdd vss

* input device, five 1 um fingers at 0.2 uA each, the vref replica density
XM1 out in vss vss sg13_lv_nmos w=5u l=10u ng=5

* source, five vbl reference fingers: Is (1 + 1/A0 + k) with k near 0.3
* Moderate inversion keeps its gm and gate-drain coupling low, because vbl is shared by all stages.
XM2 out vbl vdd vdd sg13_lv_pmos w=5u l=10u ng=5

* diode load at the narrowest finger, A0 near 24 by current ratio at vref
XM3 out out vss vss sg13_lv_nmos w=0.15u l=10u

* injection sink driven by the servo, k Is at rest
XM4 out vs vss vss sg13_lv_nmos w=2u l=10u ng=2

* output clamp, a follower from vdd that is off at rest
* vcl sits one clamp-replica gate above vref. At 1/33 of the replica's width this device
* carries about 1 nA at rest and sources Is some 200 mV below vref. It is kept this weak
* because its rest current loads the output, and a 1 um device cost 1.8 dB of chain gain.
XM5 vdd vcl out vss sg13_lv_nmos w=0.3u l=4u

* wire load
Cw_out out vss 5f

.ends gain_stage
