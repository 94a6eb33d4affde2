# Routed decimator timing at one corner
foreach name {LIBERTY ODB SDC SPEF REPORT} {
  if {![info exists ::env(STA_$name)]} {
    error "STA_$name is not set"
  }
}

# Design and parasitics
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Paths for the record
set report $::env(STA_REPORT)
report_parasitic_annotation > $report
report_checks -path_delay max -group_path_count 5 -sort_by_slack -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min -group_path_count 5 -sort_by_slack -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# Constraint gaps
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks >> $report

# Worst slack
foreach {name sense} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [worst_slack $sense]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path gives $name"
  }
  puts [format "%s = %.4f" $name $slack]
}
