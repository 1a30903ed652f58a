# 200 kHz chop clock and the sequencer's pins
current_design sequencer

set clock_period 5000.0
create_clock -name chop_clock -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks chop_clock]
set_clock_uncertainty -hold 0.05 [get_clocks chop_clock]

# kit buffers drive the inputs and the channel's inverters load the outputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay 0.0 -clock chop_clock [get_ports {PD GAIN}]
set_output_delay [expr {$clock_period * 0.2}] -clock chop_clock [all_outputs]

# PD and GAIN are asynchronous to CLK. Every flop that PD releases either is a synchroniser's
# first stage or is held in reset by the synchroniser for two more cycles, and GAIN reaches
# only the gain synchroniser and READY, so neither needs a recovery or setup check.
set_false_path -from [get_ports {PD GAIN}]

# 5% on-chip variation at each library corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
