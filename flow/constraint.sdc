current_design pulse_sequencer

set clk_period 1000.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Port delays count from the clock at one of the block's own registers,
# because the core logic's registers that drive and read the ports sit on
# the same balanced tree. Before the tree is built the pin is ideal, and
# this is the same as the clock alone.
set reference [lindex [all_registers -clock_pins] 0]

# inputs from registers of the core logic, outputs into buf_2
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -reference_pin $reference -max $io_delay $inputs
set_input_delay -clock clk -reference_pin $reference -min 0.0 $inputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk -reference_pin $reference -max $io_delay [all_outputs]
set_output_delay -clock clk -reference_pin $reference -min 0.0 [all_outputs]

# the sign-off derates, so that the flow repairs against them
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
