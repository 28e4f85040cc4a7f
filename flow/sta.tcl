# one corner a session, as sign-off times it
read_liberty $::env(GUMRA_DEC_LIB)
read_db $::env(GUMRA_DEC_RESULTS)/6_final.odb
read_spef $::env(GUMRA_DEC_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(GUMRA_DEC_SDC)

if {[llength [all_clocks]] != 1} {
  error "expected the one clock clk_w"
}
check_setup -verbose

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures for the script
set block [ord::get_db_block]
set die [$block getDieArea]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
set out [open $::env(GUMRA_DEC_FIGURES) w]
puts $out "setup [worst_slack -max]"
puts $out "hold [worst_slack -min]"
puts $out "endpoints [sta::endpoint_count]"
puts $out "cells $cells"
puts $out "die_um [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
close $out
