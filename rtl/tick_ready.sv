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
  // Constants
  // --------------------------------------------------------------------------

  localparam logic [2:0] READY_COUNT = 3'd4;

  // --------------------------------------------------------------------------
  // Signals
  // --------------------------------------------------------------------------

  logic       stop1;
  logic       stop2;
  logic       stop_reset_n;
  logic       count_reset_n;
  logic [2:0] edge_count;

  // Timing exception, no synchroniser on pd and rst_n. pd rising releases
  // the stop reset at any point of the osc cycle, and stop2 samples stop1 a
  // whole period later, so the pair acts as a synchroniser. pd falling and
  // rst_n release find the macro parked, so osc's first edge comes more than
  // 100 ns after the resets move. A pd pulse that ends before stop2 is set
  // finds osc running; that case is listed as open in the design review.
  // With pd high at rst_n release, osc runs to its second falling edge and
  // clk_ok stays low.
  assign stop_reset_n  = pd & rst_n;
  assign count_reset_n = rst_n & ~stop1;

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

  always_ff @(posedge osc or negedge count_reset_n) begin
    if (!count_reset_n) begin
      edge_count <= 3'd0;
      clk_ok     <= 1'b0;
    end else if (edge_count == READY_COUNT) begin
      clk_ok     <= 1'b1;
    end else begin
      edge_count <= edge_count + 3'd1;
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  // No glitch: stop2 moves only just after a falling osc edge or while osc is
  // parked low, and rst_n release finds osc parked low. rst_n assertion is a
  // power-on reset and may cut a clk pulse short.
  assign clk    = osc & ~stop2 & rst_n;
  assign osc_pd = stop2 | ~rst_n;

endmodule
