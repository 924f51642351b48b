# ============================================================================
# tick_ready.sdc : timing constraints of the clock-ready counter
# ============================================================================

current_design tick_ready

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# 250 ns (4.00 MHz) against 413 ns for the untrimmed macro at its fastest
# crossing (2.42 MHz). The paths from the falling-edge flops to the gate
# and the park latches get half a period, so they still hold at a 30 %
# duty cycle of OSC.
set clk_period 250.0
create_clock -name osc -period $clk_period [get_ports osc]

# clk is defined on the clock gate's output pin, because a generated clock
# on the output port stopped OpenROAD.
create_generated_clock -name clk -source [get_ports osc] -combinational \
  [get_pins clock_gate/GCLK]

# 5 % on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {osc pd rst_n}]
set_load 0.01 [all_outputs]

# Chip logic launches pd and samples clk_ok on rising edges of clk. Each
# side is given 40 % of the period (100 ns) for its clock tree, wiring and
# flop, so pd settles before the falling edge that samples it, and clk_ok
# changes neither within 40 % of the period after a rising edge of clk nor
# within 40 % of it before the next.
set port_budget [expr {0.4 * $clk_period}]
set_input_delay  -max $port_budget -clock clk [get_ports pd]
set_input_delay  -min 0.0          -clock clk [get_ports pd]
set_output_delay -max $port_budget -clock clk [get_ports clk_ok]
set_output_delay -min -$port_budget -clock clk [get_ports clk_ok]

# ----------------------------------------------------------------------------
# Park request and reset
# ----------------------------------------------------------------------------

# osc_pd parks the macro and has no clocked receiver. It must rise within
# 10 ns of a falling edge of osc, well inside the low phase, and follow pd
# within 10 ns of its budget.
set park_delay 10.0
set_max_delay $park_delay -to [get_ports osc_pd]
set_max_delay [expr {$port_budget + $park_delay}] -from [get_ports pd] -to [get_ports osc_pd]

# rst_n is asynchronous, so it must only reach every flop and latch within
# 10 ns. Its assertion is taken by the reset latch while osc is low, and
# one within the latch's window at a rising edge may cut that pulse, with
# the chip in reset. Its release finds osc parked, with the first edge more
# than 100 ns later, or, after a pulse that met no low phase, leaves each
# flop cleared or one step on, which ends alike. No hold or removal check
# applies.
set_max_delay $park_delay -from [get_ports rst_n]
set_false_path -hold      -from [get_ports rst_n]

# The park latch is a set-reset latch with its data tied high, so its GATE
# is the set and has no clock. The set comes from the reset latch and the
# falling-edge flops through one gate, and the path from GATE to osc_pd is
# bounded by park_delay above.
