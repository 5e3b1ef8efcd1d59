# Tester clock and IO budgets of pa_ctrl
current_design pa_ctrl

set tck_period 10.0
set input_fraction 0.2
set output_fraction 0.1

create_clock -name tck -period $tck_period [get_ports TCK]
set_clock_uncertainty 0.1 [get_clocks tck]

# tester budgets
set data_inputs [get_ports {EN LOW HIGH}]
set_input_delay [expr {$tck_period * $input_fraction}] -clock tck $data_inputs

# TEST_EN gates TCK at an AND gate, so it must change only while TCK is low.
# The tester drives it after the falling edge, which the gating check then holds.
set_input_delay [expr {$tck_period * $input_fraction}] -clock tck -clock_fall [get_ports TEST_EN]
set_output_delay [expr {$tck_period * $output_fraction}] -clock tck [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
