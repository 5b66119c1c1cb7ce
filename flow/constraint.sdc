current_design dialrange_cal

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# port budgets
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 $outputs

# osc comes from the oscillator with no phase relation to clk and enters a
# two-stage synchroniser, so its path is not timed
set_false_path -from [get_ports osc]
