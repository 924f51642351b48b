// ============================================================================
// tick_ready.sv
// Clock gate and clock-ready counter for the tick oscillator
// ============================================================================

module tick_ready (
  input  logic osc,
  input  logic pd,
  input  logic rst_n,
  output logic clk,
  output logic clk_ok,
  output logic osc_pd
);

  // --------------------------------------------------------------------------
  // Signals
  // --------------------------------------------------------------------------

  logic [2:0] ready_count;
  logic       run;
  logic       held;
  logic       held_reset_n;
  logic       reset_park;
  logic       park_set;
  logic       park_clear_n;
  logic       clock_enable;

  // --------------------------------------------------------------------------
  // pd samples, falling edge of osc
  // --------------------------------------------------------------------------

  // The chip launches pd on a rising edge of clk, so every flop here takes
  // the same settled pd half a period later. rst_n is asynchronous. Its
  // release finds osc parked, or, after a pulse that met no low phase of
  // osc, leaves each flop either cleared or one step on, and both end alike.

  // Count of falling edges that found pd low: 000, 001, 011, 111, 110.
  // The fifth such edge sets clk_ok and parks the count at 000, where it
  // stays while clk_ok holds itself. A pd rise at a falling edge, outside
  // the integration constraint, may reach some of these flops and not
  // others. The count is 000 either way, so only clk_ok decides: low gives
  // a whole recount and high leaves the outputs alone. The states outside
  // the sequence, reached that way or by an upset, rejoin it at the next
  // edge that finds pd low, and none goes to 000, which run reads as an
  // edge with pd high.
  always_ff @(negedge osc or negedge rst_n) begin
    if (!rst_n) begin
      ready_count <= 3'b000;
      clk_ok      <= 1'b0;
    end else if (pd) begin
      ready_count <= 3'b000;
      clk_ok      <= 1'b0;
    end else if (clk_ok) begin
      ready_count <= 3'b000;
    end else begin
      case (ready_count)
        3'b000:  ready_count <= 3'b001;
        3'b001:  ready_count <= 3'b011;
        3'b011:  ready_count <= 3'b111;
        3'b111:  ready_count <= 3'b110;
        3'b110:  ready_count <= 3'b000;
        3'b101:  ready_count <= 3'b011;
        default: ready_count <= 3'b001;
      endcase
      clk_ok <= (ready_count == 3'b110);
    end
  end

  // run is cleared by reset and by a falling edge that finds pd high when
  // the one before did too. pd low alone does not set it, so clk stays
  // gated when pd returns high before osc has run. Every edge that finds
  // pd low leaves the count or clk_ok set.
  always_ff @(negedge osc or negedge rst_n) begin
    if (!rst_n)
      run <= 1'b0;
    else
      run <= !pd || ready_count != 3'b000 || clk_ok;
  end

  // held is set by a falling edge that finds pd high and cleared at once
  // when pd falls.
  assign held_reset_n = pd && rst_n;

  always_ff @(negedge osc or negedge held_reset_n) begin
    if (!held_reset_n)
      held <= 1'b0;
    else
      held <= 1'b1;
  end

  // --------------------------------------------------------------------------
  // Park latches
  // --------------------------------------------------------------------------

  // The reset's request passes only while osc is low, so it parks at once
  // with osc parked and waits for the falling edge with osc running. A
  // reset asserted within this latch's window at a rising edge may still
  // cut that osc pulse to about 1 ns, with the chip in reset.
  always_latch begin
    if (!osc)
      reset_park = !rst_n;
  end

  // Parked is the reset state. The set comes from the reset latch, or from
  // held high with run low, which meet only just after a falling edge, and
  // only pd low clears it. The clear wins, and set and clear meet only
  // while pd falls, because pd low clears held as well.
  assign park_set     = reset_park || (held && !run);
  assign park_clear_n = pd || reset_park;

  // The kit's latch with reset is placed by name, because Yosys would
  // otherwise build this as a plain latch with the clear in its data, which
  // races when pd rises.

  sg13g2_dlhrq_1 park_latch (
    .D       (1'b1),
    .GATE    (park_set),
    .RESET_B (park_clear_n),
    .Q       (osc_pd)
  );

  // --------------------------------------------------------------------------
  // Clock gate
  // --------------------------------------------------------------------------

  // The kit's integrated clock gate takes its enable while osc is low, so
  // clk always stops and starts with whole pulses.
  assign clock_enable = !reset_park && (!pd || run);

  sg13g2_lgcp_1 clock_gate (
    .CLK  (osc),
    .GATE (clock_enable),
    .GCLK (clk)
  );

endmodule
