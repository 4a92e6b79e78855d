Bilowa chain model: keyed carrier with seeded noise

.control
pre_osdi detector.osdi
pre_osdi stage.osdi
pre_osdi slicer.osdi
.endc

.include params.spice
.include timing.spice

* carrier power and noise from files
* The noise is referred to det and added ahead of the first stage, because
* Verilog-A noise sources are silent in a transient.
Apin %v([pin]) power_source
.model power_source filesource (file="power.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
Anoise %v([noise]) noise_source
.model noise_source filesource (file="noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)

* chain
Vref ref 0 {vref}
Ndet pin det0 ref detector_model
Enoise det det0 noise 0 1
Nstage1 det a1 ref stage1_model
Nstage2 a1 a2 ref stage2_model
Nstage3 a2 sl ref stage3_model
Nslicer sl ref wake 0 slicer_model

.control
run
linearize v(wake)
wrdata wake.txt v(wake)
.endc

.end
