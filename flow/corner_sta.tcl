# One corner of the routed rf_bist alone: its Liberty, its RC rules and the project's SDC

set corner $::env(STA_CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set spef $results/6_corner_$corner.spef
set sdc $reports/6_corner_$corner.sdc
set report $reports/6_corner_$corner.rpt

read_liberty $::env(STA_LIB)
read_db $results/6_final.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
source $::env(PROJECT_SDC)

# set_load in the SDC leaves the parasitics stale until they are read again
read_spef $spef

# the constraints as the timer holds them, derates included
write_sdc -no_timestamp $sdc

proc section { report title } {
  set out [open $report a]
  puts $out "\n== $title"
  close $out
}

set out [open $report w]
puts $out "rf_bist at the $corner corner"
puts $out "liberty $::env(STA_LIB)"
puts $out "rc rules $::env(STA_RCX)"
close $out

section $report units
set out [open $report a]
puts $out "time 1[sta::unit_scale_abbreviation time][sta::unit_suffix time]"
close $out

section $report derate
set in [open $sdc]
set out [open $report a]
foreach line [split [read $in] "\n"] {
  if { [string match "set_timing_derate *" $line] } {
    puts $out $line
  }
}
close $in
close $out

section $report setup
report_worst_slack -max -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 >> $report

section $report hold
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 >> $report

section $report "check_setup"
check_setup -verbose >> $report

section $report "design rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
