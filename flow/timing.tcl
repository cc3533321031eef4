# Timing of the routed controller at one corner, with the flow's extracted parasitics and the SDC's derates
foreach library $::env(OCTAPHASE_LIBS) {
  read_liberty $library
}
read_db $::env(OCTAPHASE_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(OCTAPHASE_SDC)
read_spef $::env(OCTAPHASE_RESULTS)/6_final.spef

# anything left untimed prints a warning here, which fails the bench
check_setup -verbose

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 1
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 1
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures in ns, as the bench prints them
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "endpoints = [llength [sta::endpoints]]"
