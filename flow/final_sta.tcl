# ============================================================================
# final_sta.tcl : one-corner timing of the routed counter
# ============================================================================

foreach name {FINAL_ODB FINAL_SPEF STA_LIBS STA_SDC STA_CHECK} {
  if {![info exists ::env($name)]} {
    puts stderr "final_sta.tcl: $name is not set"
    exit 1
  }
}
set check $::env(STA_CHECK)
if {$check ni {max min}} {
  puts stderr "final_sta.tcl: STA_CHECK must be max or min, not $check"
  exit 1
}

# ----------------------------------------------------------------------------
# Design, one Liberty corner, parasitics
# ----------------------------------------------------------------------------

foreach library $::env(STA_LIBS) {
  read_liberty $library
}
read_db  $::env(FINAL_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# A dummy load that the tree builder leaves without an output net is listed
# as an unannotated driver, so this report is for reading only.
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay $check -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4
report_worst_slack -$check -digits 4

# OpenSTA takes the gating check of the kit's clock gate from its Liberty
# clock_gating_integrated_cell, with the enable as the checked pin.
puts "clock gating check $check"
report_checks -path_delay $check -to [get_pins clock_gate/GATE] -format full_clock_expanded -digits 4
