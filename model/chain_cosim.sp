Bilowa chain model with the wake correlator: keyed carrier with seeded noise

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

* host clock and reset
* The clock runs free at 800 kHz, four samples a 5 us chip at rate 0, and the reset
* is released after 5 us.
Aclock 0 clk host_clock
.model host_clock d_osc (cntl_array=[-1 1] freq_array=[800k 800k])
Vreset reset 0 PWL(0 0 5u 0 5.01u {supply})

* raw wake bit and reset to the digital side
* The bridge switches exactly at vdd/2 on both inputs, with no band in which it would pass x.
Abridge [wake reset] [wake_bit rst_n] half_supply
.model half_supply adc_bridge (in_low={supply/2} in_high={supply/2})

* correlator on Icarus
* d_cosim gives its first node to the most significant bit of the wrapper's vector.
* The output delay must exceed the longest time step (0.2 us). With the 1 ns default, an
* output cuts the step back, a rejected retry then leaves Icarus ahead of ngspice, and the
* shim reports a time reversal. The outputs feed nothing analog, and the driver takes the
* delay off the times it reports.
Acorrelator [clk rst_n wake_bit] [wake_irq chip_valid d6 d5 d4 d3 d2 d1 d0] correlator
.model correlator d_cosim (delay=0.5u simulation="ivlng" sim_args=["cosim_top.vvp"])

.control
run
eprvcd clk rst_n wake_bit wake_irq chip_valid d6 d5 d4 d3 d2 d1 d0 > cosim.vcd
linearize v(wake)
wrdata wake.txt v(wake)
.endc

.end
