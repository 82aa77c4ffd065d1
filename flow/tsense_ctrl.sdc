current_design tsense_ctrl

# the stock flow reads the synthesis clock period from the first -period in this file, so it stays a number
create_clock -name clkg -period 500 [get_ports clkg]
set_clock_uncertainty -setup 0.2 [get_clocks clkg]
set_clock_uncertainty -hold 0.05 [get_clocks clkg]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# port budgets, 40 % of the period on either side
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clkg]
set budget [expr {0.4 * [get_property [get_clocks clkg] period]}]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $budget $outputs
set_output_delay {*}$outside -min 0 $outputs

# pd releases the synchroniser at any time against clkg, so its removal check is dropped and only its
# recovery bound is kept
set_false_path -hold -from [get_ports pd]
