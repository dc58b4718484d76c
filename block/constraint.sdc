current_design cistack_ctrl

# A virtual clock bounds every path from input to output. Port clock, at the same period, clocks the idle part's
# flip-flop, which alone launches standby_held.
set clk_name virtual_clock
set clk_period 5.0
set clk_io_fraction 0.2

create_clock -name $clk_name -period $clk_period
create_clock -name clock -period $clk_period [get_ports clock]

# PORT BUDGETS
set held_outputs [get_ports standby_held]
set_input_delay [expr {$clk_period * $clk_io_fraction}] -clock $clk_name [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_fraction}] -clock $clk_name [delete_from_list [all_outputs] $held_outputs]
set_output_delay [expr {$clk_period * $clk_io_fraction}] -clock clock $held_outputs

# DRIVER AND LOAD
# Both platforms read this file, so it names no library cell. A four-unit buffer of either library gives about
# 0.02 ns into one port buffer and its wire at the typical corner.
set_input_transition 0.02 [all_inputs]
set_load 0.006 [all_outputs]   ;# about four unit inverter inputs and wire
