source /opt/signoff/sdc.tcl

create_clock -name clk -period 61.0948 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
# cmp comes from the latch's own set-reset gates, taken as an inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]
# each output drives one kit buffer (4 fF at most) over a short wire
set_load 0.010 [all_outputs]

# port budgets from the registers' mean clock arrival
set outside [at_mean_arrival clk]

# the StrongARM decides within 20 ns of the strobe edge and cmp is sampled two cycles later
set_input_delay {*}$outside -max 30.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.3 [get_ports cmp]

# reset is taken as released in step with clk, as a reset synchroniser on the chip does
set_input_delay {*}$outside -max 10.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.3 [get_ports rst_n]

set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
