# Control logic at 200 MHz, 5% on-chip derate
current_design gouvel_control

set period 5.0
create_clock -name clock -period $period [get_ports clock]
set_clock_uncertainty 0.1 [get_clocks clock]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The thermometer comes from the quantizer's latches and the outputs drive level shifters and
# switches of the macro, so a fifth of the period is given to each side.
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $period}] -clock clock $inputs
set_output_delay [expr {0.2 * $period}] -clock clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 [all_outputs]
