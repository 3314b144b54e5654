# bauxite_sequencer on the SAR converter's clock

# The flow's synthesis reads its target period from the clk_period line.
set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Reset asserts asynchronously, but its release is timed (recovery and removal)
# because every counter must leave reset on the same edge.
set_input_delay -max $io_delay -clock clk [get_ports rst_n]
set_input_delay -min 0.5 -clock clk [get_ports rst_n]

# FAST and SWAP_REQ are asynchronous and go only to their two-flop synchronisers. Their
# input delay just bounds the wire, and they have no hold check.
set_input_delay -max $io_delay -clock clk [get_ports {fast swap_req}]
set_false_path -hold -from [get_ports {fast swap_req}]

# TAIL_FAST, COMP_FAST and SWAP drive the analog blocks, READY and the settled outputs the converter
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
