# ============================================================================
# tick_ready.sdc : timing constraints of the clock-ready counter
# ============================================================================

current_design tick_ready

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 250 ns (4.00 MHz) against 413 ns for the untrimmed macro at its fastest
# crossing (2.42 MHz). The paths from the falling-edge pair to the counter
# get half a period, so they still hold at a 30 % duty cycle of OSC.
set clk_period 250.0
create_clock -name osc -period $clk_period [get_ports osc]

# 5 % on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {osc pd rst_n}]
set_load 0.01 [all_outputs]

# clk_ok is taken by chip logic on a later rising edge of clk, which is osc
# gated. The chip is given 40 % of the period (100 ns).
set_output_delay -max [expr {0.4 * $clk_period}] -clock osc [get_ports clk_ok]
set_output_delay -min 0.0                        -clock osc [get_ports clk_ok]

# clk and osc_pd get no output delay. clk is the gated clock itself and its
# receivers are timed from that pin by the chip. osc_pd parks the macro
# asynchronously and has no clocked receiver.

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------

# pd and rst_n are asynchronous to osc. A rising pd is taken by the two-flop
# synchroniser stop1, stop2 on the falling edge of osc. A falling pd and the
# release of rst_n find osc parked low, and its first edge comes more than
# 100 ns later.
set_false_path -from [get_ports {pd rst_n}]
