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

# DATA is the only output the tester samples on TCK
set_output_delay [expr {$tck_period * $output_fraction}] -clock tck [get_ports DATA]

# STROBE clocks the comparator's latches, and PA_EN, ASEL and DSEL are mode
# decodes. The analog side uses them without a clock of its own, and LOW and
# HIGH are read four TCK edges after a strobe, so each only has to arrive
# within one TCK period of the edge or input change that moves it.
set analog_outputs [get_ports {STROBE PA_EN ASEL DSEL}]
set_max_delay $tck_period -from [get_ports {EN TEST_EN}] -to $analog_outputs
set_max_delay $tck_period -from [get_clocks tck] -to $analog_outputs

set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
