foreach lib $::env(UMBRID_CORNER_LIB) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(UMBRID_SLACK_REPORT)
set out [open $report a]
puts $out "corner $::env(UMBRID_CORNER)"
close $out
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
