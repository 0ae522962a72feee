# one Liberty corner on the routed database and its extracted parasitics
set corner $::env(CORNER)
set report $::env(REPORTS_DIR)/7_corner_$corner.rpt
file delete -force $report

read_db $::env(RESULTS_DIR)/6_final.odb
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# the constraints as the timer holds them, derates included
write_sdc -no_timestamp $::env(REPORTS_DIR)/7_corner_$corner.sdc

set out [open $report w]
puts $out "corner $corner"
close $out
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
check_setup -verbose >> $report
report_parasitic_annotation -report_unannotated >> $report
