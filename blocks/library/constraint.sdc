current_design library_block

# The block is clockless, so a virtual clock times each path from an input
# port to an output port.
set clk_period 5.0
set io_delay [expr {$clk_period * 0.2}]
create_clock -name virtual -period $clk_period

set_input_delay $io_delay -clock virtual [all_inputs]
set_output_delay $io_delay -clock virtual [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
