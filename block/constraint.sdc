current_design cistack_ctrl

# The block has no register, so a virtual clock bounds every path from input to output.
set clk_name virtual_clock
set clk_period 5.0
set clk_io_fraction 0.2

create_clock -name $clk_name -period $clk_period

# PORT BUDGETS
set_input_delay [expr {$clk_period * $clk_io_fraction}] -clock $clk_name [all_inputs]
set_output_delay [expr {$clk_period * $clk_io_fraction}] -clock $clk_name [all_outputs]

# DRIVER AND LOAD
set_driving_cell -lib_cell BUF_X4 -pin X [all_inputs]
set_load 0.006 [all_outputs]   ;# four INV_X1 inputs (1.44 fF each) and wire
