read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
# The platform's extraction rules hold one nominal RC corner, so every corner
# is timed on the same SPEF.
read_spef $::env(TIMING_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(TIMING_SDC)

set report $::env(TIMING_REPORT)
set out [open $report w]
puts $out "corner $::env(TIMING_CORNER)"
close $out

proc section {name command} {
  set out [open $::report a]
  puts $out "== $name"
  close $out
  tee -file $::report -append -quiet $command
}

section checks {check_setup -verbose}
section electrical {report_check_types -max_slew -max_capacitance -max_fanout -violators}
section setup_path {report_checks -path_delay max -fields {slew cap fanout} -format full_clock_expanded -digits 4}
section hold_path {report_checks -path_delay min -fields {slew cap fanout} -format full_clock_expanded -digits 4}
section setup_slack {report_worst_slack -max -digits 4}
section hold_slack {report_worst_slack -min -digits 4}

# power at 500 MHz
# Every q bit toggles in half the cycles, as for uncorrelated samples, and
# rst_n stays high.
if {$::env(TIMING_CORNER) eq "typical"} {
  set_power_activity -input -activity 0.5
  set_power_activity -input_ports rst_n -activity 0
  section power {report_power -digits 6}
}

set out [open $report a]
puts $out "== end"
close $out
