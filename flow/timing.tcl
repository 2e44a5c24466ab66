read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

set_timing_derate -late 1.05
set_timing_derate -early 0.95

report_units
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
