# ----------------------------------------------------------------
# checks.tcl    antenna and DRC check of the routed column_ctrl
# ----------------------------------------------------------------

foreach name {FLOW_ODB FLOW_REPORTS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "checks.tcl: $name is not set"
    exit 1
  }
}

# This session must not extract parasitics, because extraction rewrites the
# wires in memory and the DRC check then reports thousands of false shorts.
read_db $::env(FLOW_ODB)

check_antennas -report_file $::env(FLOW_REPORTS)/antennas.rpt
drt::check_drc -output_file $::env(FLOW_REPORTS)/drc.rpt
