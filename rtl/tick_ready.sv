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

  logic       stop1;
  logic       stop2;
  logic       stop_reset_n;
  logic       held;
  logic       count_reset_n;
  logic       park_n;
  logic [2:0] ready_count;

  // Timing exception, no synchroniser on pd and rst_n. pd rising releases
  // the stop reset at any point of the osc cycle, and stop2 samples stop1 a
  // whole period later, so the pair acts as a synchroniser. pd falling and
  // rst_n release find the macro parked, or osc running with the counter
  // held clear. A release of that clear near a rising edge can only move
  // CLK_OK by one period, because the first step out of 000 changes one bit.
  assign stop_reset_n = pd & rst_n;

  // pd masks stop1 as it masks stop2 below. A pd pulse that ends at stop1's
  // own clock edge can set stop1 and clear it again at once. With pd already
  // low at the mask, that runt reaches neither clk_ok nor the counter's
  // clear, which could otherwise empty some bits and keep others. Only a pd
  // fall within one gate delay of stop1's rise can still pass a runt.
  assign held          = stop1 & pd;
  assign count_reset_n = rst_n & ~held;

  // --------------------------------------------------------------------------
  // Power-down request, falling edge of osc
  // --------------------------------------------------------------------------

  always_ff @(negedge osc or negedge stop_reset_n) begin
    if (!stop_reset_n) begin
      stop1 <= 1'b0;
      stop2 <= 1'b0;
    end else begin
      stop1 <= 1'b1;
      stop2 <= stop1;
    end
  end

  // --------------------------------------------------------------------------
  // Clock-ready counter, rising edge of osc
  // --------------------------------------------------------------------------

  // Johnson sequence 000, 001, 011, 111, 110, 100, held at 100 from the fifth
  // rising edge. Every step changes one bit, so the decode cannot glitch.
  always_ff @(posedge osc or negedge count_reset_n) begin
    if (!count_reset_n)
      ready_count <= 3'b000;
    else
      ready_count <= {ready_count[2] | ready_count[1], ready_count[0], ~ready_count[2]};
  end

  // held masks the decode while the clear empties two bits at once
  assign clk_ok = ready_count[2] & ~ready_count[1] & ~held;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  // pd masks stop2. When pd falls at stop2's clock edge, stop2 may be set and
  // cleared again by the reset, but pd is already low at the mask, so osc_pd
  // stays low. When pd falls after osc_pd has risen, the macro takes a short
  // sleep that began at a falling edge with CLK_OK already low for a period.
  // Only a pd fall within one gate delay of stop2's rise can leave a runt.
  assign park_n = ~(stop2 & pd);
  assign osc_pd = ~(park_n & rst_n);

  // No glitch: osc_pd rises just after a falling osc edge or with rst_n, and
  // falls while osc is parked low. rst_n assertion is a power-on reset and
  // may cut a clk pulse short.
  assign clk = osc & ~osc_pd;

endmodule
