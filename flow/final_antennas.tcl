# ============================================================================
# final_antennas.tcl : antenna check of the routed counter
# ============================================================================

if {![info exists ::env(FINAL_ODB)]} {
  puts stderr "final_antennas.tcl: FINAL_ODB is not set"
  exit 1
}

read_db $::env(FINAL_ODB)
check_antennas -verbose
