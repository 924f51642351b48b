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
  logic       run;
  logic       stop_reset_n;
  logic       count_reset_n;
  logic [2:0] edge_count;

  // Release from power-down clears stop1 and stop2 without a synchroniser.
  // Timing exception: osc_pd falls with them and the macro gives its first
  // osc edge more than 100 ns later, so no flop sees the clear near an edge.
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

  // Clock enable after reset
  always_ff @(negedge osc or negedge rst_n) begin
    if (!rst_n) run <= 1'b0;
    else        run <= 1'b1;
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

  // Glitch-free gate: stop2 and run move only just after a falling osc edge
  // or while osc is parked low, so they never change while osc is high.
  assign clk    = osc & ~stop2 & run;
  assign osc_pd = stop2;

endmodule
