Bilowa chain model: one 100 kbps mark and space

.control
pre_osdi detector.osdi
pre_osdi stage.osdi
pre_osdi slicer.osdi
.endc

.include params.spice

* chain, with the carrier's power as the input
Vref ref 0 {vref}
Vsupply supply 0 {supply}
Vpin pin 0 pwl(0 0 0.5u 0 0.55u {power} 5.5u {power} 5.55u 0)
Ndet pin det ref detector_model
Nstage1 det a1 ref stage1_model
Nstage2 a1 a2 ref stage2_model
Nstage3 a2 sl ref stage3_model
Nslicer sl ref wake 0 slicer_model

.control
tran 5n 10.5u 0 5n
let wake_frac = v(wake)/v(supply)
meas tran high_frac find wake_frac at=5.5u
meas tran low_frac find wake_frac at=10.5u
let high = wake_frac gt 0.5
let t_last = vecmax(high*time)
let recovery_us = (t_last - 5.525u)*1e6
print recovery_us
.endc

.end
