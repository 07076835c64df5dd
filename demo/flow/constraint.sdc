current_design ns_demo

set clk_period 2.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# the stress copies are there for the kit's decks under the power grid, in chains far
# longer than a period, so their paths are not timed
set_false_path -from [get_cells stress_source*]
set_false_path -to [get_cells stress_sink*]
