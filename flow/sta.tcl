read_db $::env(RESULTS)/6_final.odb
foreach library $::env(CORNER_LIBS) {
    read_liberty $library
}
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
source flow/tsense_ctrl.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_clock_skew -digits 3
