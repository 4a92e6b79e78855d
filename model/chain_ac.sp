Bilowa chain model: gain and noise

.control
pre_osdi detector.osdi
pre_osdi stage.osdi
pre_osdi slicer.osdi
.endc

.include params.spice

* chain
Vref ref 0 {vref}
Vpin pin 0 dc 0 ac 1
Ndet pin det ref detector_model
Nstage1 det a1 ref stage1_model
Nstage2 a1 a2 ref stage2_model
Nstage3 a2 sl ref stage3_model
Nslicer sl ref wake 0 slicer_model

.control
op

* chain gain at 10 kHz
ac dec 40 10 10meg
let ratio = db(v(sl)/v(det))
wrdata chain_gain.txt ratio
meas ac gain_db find ratio at=10e3
let magnitude = mag(v(sl)/v(det))
meas ac gain_10k find magnitude at=10e3

* noise at sl, 100 Hz to 1 MHz
noise v(sl) Vpin dec 40 100 1meg
setplot noise1
wrdata chain_noise.txt onoise_spectrum
.endc

.end
