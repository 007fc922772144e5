# ------------------------------------------------------------------------------
# sta.tcl  --  Derated slack of the routed sinc3 at one corner
# ------------------------------------------------------------------------------

set corner $::env(STA_CORNER)

# Design at one corner
# Only this corner's Liberty is read, so no path mixes the two libraries. The
# SDC carries the 5 % derate. The flow extracts once, with nominal rules, so
# both corners use the same SPEF.
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3

# Worst slack
# Setup and recovery are max checks, hold and removal min checks. A design
# with no timed path gives an infinite slack, which is refused.
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    error "no constrained path at corner $corner"
  }
}
puts "corner = $corner"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
