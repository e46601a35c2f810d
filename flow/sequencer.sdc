# Sequencer constraints

create_clock -name tclk -period 20.0 [get_ports tclk]
set_clock_uncertainty -setup 0.2 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# AGC_ACT leaves the comparator latch within 4 ns of the rising edge
set_input_delay -clock tclk -max 4.0 [get_ports agc_act]
set_input_delay -clock tclk -min 0.0 [get_ports agc_act]

# Outputs to the DAC switches, the threshold select and the tester
set_output_delay -clock tclk -max 4.0 [get_ports {test code[*] tdo}]
set_output_delay -clock tclk -min 0.0 [get_ports {test code[*] tdo}]

# TEST_EN is asynchronous to TCLK. At its release only the first synchroniser stage sees a high D input,
# and every other register holds its reset value at D, so its paths get a bound and no hold check.
set_input_delay -clock tclk 0.0 [get_ports test_en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
