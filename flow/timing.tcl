# One corner a session, so that no clock latency mixes the slow and fast libraries.
set results $::env(FLOW_RESULTS)
set corner $::env(TIMING_CORNER)
set report $::env(TIMING_REPORT)
if {$corner eq "slow"} {
  set delay max
} else {
  set delay min
}

# LOAD
read_liberty $::env(TIMING_LIB)
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# REPORT
set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env(TIMING_LIB)"
close $out
report_worst_slack -$delay -digits 4 >> $report
report_checks -path_delay $delay -group_path_count 5 -digits 4 -fields {slew cap} > $report.paths
report_parasitic_annotation -report_unannotated >> $report.paths
check_setup -verbose > $report.setup
