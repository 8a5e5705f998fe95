# ------------------------------------------------------------------------------
# corner_timing.tcl    routed filter timed at one Liberty corner
# ------------------------------------------------------------------------------

set corner  $::env(DEGLITCH_CORNER)
set report  $::env(DEGLITCH_REPORT)
set details $::env(DEGLITCH_PATHS)
set spef    $::env(DEGLITCH_SPEF)

# ------------------------------------------------------------------------------
# Design, constraints and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(DEGLITCH_LIBERTY)
read_db      $::env(DEGLITCH_ODB)
read_sdc     $::env(DEGLITCH_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(DEGLITCH_RC_RULES)
write_spef $spef
read_spef  $spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# Recovery and removal belong to the worst slacks, because rst_n and rst2_n
# are released on the filter's own clocks.
set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}

set antenna_nets [check_antennas]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $details
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $details
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $details
set constraints_clean [check_setup -verbose >> $details]

set out [open $report w]
puts $out [format "%-24s %s" corner                  $corner]
puts $out [format "%-24s %s" liberty                 [file tail $::env(DEGLITCH_LIBERTY)]]
puts $out [format "%-24s %s" rc_rules                [file tail $::env(DEGLITCH_RC_RULES)]]
puts $out [format "%-24s %s" derate                  "0.95 1.05"]
puts $out [format "%-24s %.4f" setup_slack_ns        [worst_slack -max]]
puts $out [format "%-24s %.4f" hold_slack_ns         [worst_slack -min]]
puts $out [format "%-24s %d" max_slew_violations     [sta::max_slew_violation_count]]
puts $out [format "%-24s %d" max_cap_violations      [sta::max_capacitance_violation_count]]
puts $out [format "%-24s %d" max_fanout_violations   [sta::max_fanout_violation_count]]
puts $out [format "%-24s %d" antenna_violations      $antenna_nets]
puts $out [format "%-24s %d" unrouted_nets           $unrouted]
puts $out [format "%-24s %d" constraint_issues       [expr {$constraints_clean ? 0 : 1}]]
puts $out end
close $out
