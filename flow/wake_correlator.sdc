# Wake correlator constraints

source /opt/signoff/sdc.tcl

# Host clock, 800 kHz
# The host clock may run 2% fast, so 25 ns of its period is held back as setup uncertainty.
create_clock -name clk -period 1250 [get_ports clk]
set_clock_uncertainty -setup 25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports, load in pF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Time host ports from the mean clock arrival
# Pattern, tolerance and rate are static in use but are timed as host registers on clk, because
# the host may write rate mid-count and the chip tracker takes the new value at once.
set host [at_mean_arrival clk]
set synchronous [get_ports {pattern[*] tolerance[*] rate[*] wake_clear}]
set_input_delay {*}$host -max 250 $synchronous
set_input_delay {*}$host -min 0 $synchronous
set_output_delay {*}$host -max 250 [get_ports wake_irq]
set_output_delay {*}$host -min 0 [get_ports wake_irq]

# Bound the asynchronous inputs
# The raw wake bit enters a two-flop synchroniser and rst_n a reset synchroniser, so their hold
# and removal checks are dropped. The 10 ns bound keeps the wire to the first stage short, so
# the synchroniser keeps nearly a whole period to settle.
set asynchronous [get_ports {wake rst_n}]
set_input_delay {*}$host 0 $asynchronous
set_max_delay -ignore_clock_latency 10 -from $asynchronous
set_false_path -hold -from $asynchronous
