# Slack and violations of bgr_cal from the final database
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner
  report_checks -path_delay min -corner $corner
}

set antenna_nets [check_antennas]
set drc_report $::env(REPORTS_DIR)/final_drc.rpt
drt::check_drc -output_file $drc_report
set drc_file [open $drc_report]
set drc_count [regexp -all -line {^\s*violation type:} [read $drc_file]]
close $drc_file

puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
puts "violations = [expr {$drc_count + $antenna_nets}]"
