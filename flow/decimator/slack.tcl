# ONE CORNER A SESSION
set results $::env(RESULTS)
set corner $::env(CORNER)

read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# SLACK
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {$setup > 1.0 || $hold > 1.0} {
  error "no constrained path at the $corner corner"
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "setup_slack_%s_ns = %.3f" $corner [expr {$setup * 1e9}]]
puts [format "hold_slack_%s_ns = %.3f" $corner [expr {$hold * 1e9}]]
