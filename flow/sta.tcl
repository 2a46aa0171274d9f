# Worst setup and hold slack of the routed control logic with one Liberty loaded
# The routed database holds every cell, the antenna diodes too, which the written netlist leaves out
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_DATABASE)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every endpoint constrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
