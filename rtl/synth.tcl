# ============================================================================
# synth.tcl
# Yosys synthesis of tick_ready onto SG13G2 cells
# ============================================================================

yosys -import

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth.tcl: PDK_ROOT is not set"
    exit 1
}

set top      tick_ready
set source   rtl/tick_ready.sv
set liberty  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir  build/logic
if {[info exists ::env(LOGIC_DIR)]} {
    set out_dir $::env(LOGIC_DIR)
}

if {![file readable $liberty]} {
    puts stderr "synth.tcl: cannot read $liberty"
    exit 1
}
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Generic synthesis
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang $source
hierarchy -check -top $top
synth -top $top -flatten

# ----------------------------------------------------------------------------
# Cell mapping
# ----------------------------------------------------------------------------

# The kit has only rising-edge flops, so dfflibmap puts an inverter on the
# clock of each falling-edge flop; opt_merge folds them into one. The reset
# latch, open while osc is low, becomes sg13g2_dlhq_1 on that inverter. The
# clock gate and the park latch are kit cells in the RTL already.
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
opt_clean -purge

# Every cell must be a kit cell
select -assert-none t:$*

# ----------------------------------------------------------------------------
# Reports and netlist
# ----------------------------------------------------------------------------

check -assert
tee -o $out_dir/tick_ready.stat stat -liberty $liberty
write_json $out_dir/tick_ready.json
write_verilog -noattr $out_dir/tick_ready.v
