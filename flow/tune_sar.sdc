# Tuning search constraints

# Reference clock, 24 MHz
set period [expr {1000.0 / 24.0}]
set half_period [expr {$period / 2.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
# Each output drives one kit buffer or OR gate of the tuner and its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Comparator loop, half a period
# latch leaves on the falling edge, and the decision must be back at the
# next rising edge. Of that half period the comparator and its buffers get
# comparator_ns, latch's path to its pin latch_ns, and cmp's path to the
# decision register the rest.
set comparator_ns 10.0
set latch_ns 4.0
set_output_delay -clock clk -max [expr {$half_period - $latch_ns}] [get_ports latch]
set_output_delay -clock clk -min 0.0 [get_ports latch]
set_input_delay -clock clk -clock_fall -max [expr {$latch_ns + $comparator_ns}] [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# Switch and code outputs
# They settle within a fifth of a period after the rising edge.
set switch_outputs [get_ports {trial[*] code[*] dis integrate done}]
set_output_delay -clock clk -max [expr {$period * 0.8}] $switch_outputs
set_output_delay -clock clk -min 0.0 $switch_outputs

# Asynchronous inputs
# start and rst_n change at any time. Each reaches only the first stage of
# its synchronizer, so they keep a bound on their delay and no hold check.
set async_inputs [get_ports {start rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 5.0
set_false_path -hold -from $async_inputs
