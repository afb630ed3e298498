# ==============================================================================
# timing.tcl : worst slack of the routed logic at one corner
# ==============================================================================
# Reads TIMING_LIBERTY, TIMING_ODB, TIMING_SPEF and TIMING_SDC from the
# environment and prints setup_slack_ns and hold_slack_ns.

# Design at one corner
read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(TIMING_SPEF)

# Constraint check
with_output_to_variable issues { check_setup -verbose }
if { [string trim $issues] ne "" } {
  puts $issues
  error "check_setup reports unconstrained or unclocked logic"
}

# Worst paths
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Figures
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$side]
  if { $slack > 1e29 } {
    error "no constrained path for $name"
  }
  puts [format "%s = %.4f" $name $slack]
}
