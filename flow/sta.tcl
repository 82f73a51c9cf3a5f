# ----------------------------------------------------------------
# sta.tcl    routed column_ctrl timing at one corner
# ----------------------------------------------------------------

foreach name {FLOW_ODB FLOW_SDC FLOW_LIB FLOW_RCX FLOW_REPORTS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
set reports $::env(FLOW_REPORTS)

# ---------------------------------------------------------------- design
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- parasitics
# extract_parasitics alone leaves the timer unannotated here, so the SPEF is
# written and read back.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $reports/column_ctrl.spef
read_spef $reports/column_ctrl.spef
report_parasitic_annotation

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- checks
report_checks -path_delay max -format full_clock_expanded -digits 4 > $reports/setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
