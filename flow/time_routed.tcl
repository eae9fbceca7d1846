# Timing of the routed dactap_ctrl at one library corner, alone in its session, with a 5% derate:
# late paths 5% slower and early paths 5% faster, on cells and wires, with the extracted parasitics.
# Reads from the environment: ROUTED_ODB, ROUTED_SDC, ROUTED_SPEF and CORNER_LIBS (a list).
# Prints setup_slack_ps, hold_slack_ps and the count of slew, capacitance and fanout violators.
read_db $::env(ROUTED_ODB)
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_sdc $::env(ROUTED_SDC)
read_spef $::env(ROUTED_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Unclocked registers, unconstrained endpoints and loops, for the log
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
               + [sta::max_fanout_violation_count]}]
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
# slack in seconds from the timer, printed in ps
puts "setup_slack_ps = [format %.3f [expr {[sta::worst_slack_cmd max] * 1e12}]]"
puts "hold_slack_ps = [format %.3f [expr {[sta::worst_slack_cmd min] * 1e12}]]"
puts "drv_violations = $drv"
