// ============================================================================
// tick_ready_reset_tb.sv
// Unknown outputs of the counter after reset and power-down
// ============================================================================

`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// One power-up
// ----------------------------------------------------------------------------

// Every case holds its own device, so every flop starts unknown. Icarus
// starts each variable at x, and the RTL gives no initial values.
module tick_ready_reset_case #(
  parameter int CASE = 0
) (
  input  realtime period_ns,
  input  realtime first_edge_ns,
  output int      samples,
  output int      unknowns
);

  localparam realtime START      = 5.0;
  localparam realtime SETTLE     = 0.01;
  localparam realtime SAMPLE     = 10.0;
  localparam realtime RESET_HOLD = 1_000.0;
  localparam realtime PHASE      = 4_000.0;
  localparam int      SHOWN      = 4;

  logic osc = 1'b0;
  logic pd;
  logic rst_n;
  wire  clk;
  wire  clk_ok;
  wire  osc_pd;
  bit   checking = 1'b0;

  tick_ready dut (
    .osc    (osc),
    .pd     (pd),
    .rst_n  (rst_n),
    .clk    (clk),
    .clk_ok (clk_ok),
    .osc_pd (osc_pd)
  );

  // Oscillator macro model
  initial begin
    forever begin
      wait (osc_pd === 1'b0);
      fork
        begin
          #(first_edge_ns);
          forever begin
            osc = 1'b1;
            #(period_ns / 2.0);
            osc = 1'b0;
            #(period_ns / 2.0);
          end
        end
        wait (osc_pd !== 1'b0);
      join_any
      disable fork;
      osc = 1'b0;
    end
  end

  // Unknown outputs
  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic count_unknowns(input string when);
    int found;
    found = !known(clk) + !known(clk_ok) + !known(osc_pd);
    if (found > 0) begin
      if (unknowns < SHOWN)
        $display("UNKNOWN at %0.3f ns in case %0d, %s: clk %b, clk_ok %b, osc_pd %b",
                 $realtime, CASE, when, clk, clk_ok, osc_pd);
      unknowns += found;
    end
  endtask

  initial begin
    samples  = 0;
    unknowns = 0;
    wait (checking);
    forever begin
      samples++;
      count_unknowns("sample");
      #(SAMPLE);
    end
  end

  always @(clk or clk_ok or osc_pd) begin
    if (checking)
      count_unknowns("output change");
  end

  // rst_n is asserted late enough that no process misses its edge
  task automatic assert_reset(input logic pd_level);
    #(START);
    pd    = pd_level;
    rst_n = 1'b0;
    #(SETTLE);
    checking = 1'b1;
  endtask

  task automatic sleep_and_wake();
    pd = 1'b1;
    #(PHASE);
    pd = 1'b0;
    #(PHASE);
  endtask

  // Orders of rst_n and pd
  initial begin
    case (CASE)
      0: begin                                    // reset with pd low
        assert_reset(1'b0);
        #(RESET_HOLD) rst_n = 1'b1;
        #(PHASE);
        sleep_and_wake();
      end
      1: begin                                    // reset with pd high
        assert_reset(1'b1);
        #(RESET_HOLD) rst_n = 1'b1;
        #(PHASE) pd = 1'b0;
        #(PHASE);
        sleep_and_wake();
      end
      2: begin                                    // pd unknown until late in reset
        assert_reset(1'bx);
        #(RESET_HOLD / 2) pd = 1'b0;
        #(RESET_HOLD / 2) rst_n = 1'b1;
        #(PHASE);
        sleep_and_wake();
      end
      3: begin                                    // pd falls in reset
        assert_reset(1'b1);
        #(RESET_HOLD / 2) pd = 1'b0;
        #(RESET_HOLD / 2) rst_n = 1'b1;
        #(PHASE);
        sleep_and_wake();
      end
      4: begin                                    // pd rises in reset
        assert_reset(1'b0);
        #(RESET_HOLD / 2) pd = 1'b1;
        #(RESET_HOLD / 2) rst_n = 1'b1;
        #(PHASE) pd = 1'b0;
        #(PHASE);
      end
      5: begin                                    // release and wake together
        assert_reset(1'b1);
        #(RESET_HOLD);
        rst_n = 1'b1;
        pd    = 1'b0;
        #(PHASE);
        sleep_and_wake();
      end
      6: begin                                    // reset while asleep
        assert_reset(1'b0);
        #(RESET_HOLD) rst_n = 1'b1;
        #(PHASE) pd = 1'b1;
        #(PHASE) rst_n = 1'b0;
        #(RESET_HOLD) rst_n = 1'b1;
        #(PHASE) pd = 1'b0;
        #(PHASE);
      end
      7: begin                                    // reset in a high osc phase
        assert_reset(1'b0);
        #(RESET_HOLD) rst_n = 1'b1;
        #(PHASE);
        @(posedge osc) #(period_ns / 4.0) rst_n = 1'b0;
        #(RESET_HOLD) rst_n = 1'b1;
        #(PHASE);
        sleep_and_wake();
      end
      8: begin                                    // pd driven before rst_n
        #(START) pd = 1'b1;
        assert_reset(1'b1);
        #(RESET_HOLD) rst_n = 1'b1;
        #(PHASE) pd = 1'b0;
        #(PHASE);
      end
      9: begin                                    // pd low glitch after release under pd high
        assert_reset(1'b1);
        #(RESET_HOLD) rst_n = 1'b1;
        #(PHASE) pd = 1'b0;
        #(1.0) pd = 1'b1;
        #(PHASE) pd = 1'b0;
        #(PHASE);
      end
      10: begin                                   // 1 ns reset in a high osc phase
        assert_reset(1'b0);
        #(RESET_HOLD) rst_n = 1'b1;
        #(PHASE);
        @(posedge osc) #(period_ns / 4.0) rst_n = 1'b0;
        #(1.0) rst_n = 1'b1;
        #(PHASE);
        sleep_and_wake();
      end
    endcase
  end

endmodule

// ----------------------------------------------------------------------------
// All cases
// ----------------------------------------------------------------------------

module tick_ready_reset_tb;

  localparam int      CASES   = 11;
  localparam realtime RUN_END = 25_000.0;

  realtime period_ns;
  realtime first_edge_ns;
  int      samples  [CASES];
  int      unknowns [CASES];

  genvar index;
  generate
    for (index = 0; index < CASES; index++) begin : cases
      tick_ready_reset_case #(.CASE(index)) run (
        .period_ns     (period_ns),
        .first_edge_ns (first_edge_ns),
        .samples       (samples[index]),
        .unknowns      (unknowns[index])
      );
    end
  endgenerate

  initial begin
    bit timing_given;
    int sample_total;
    int unknown_total;

    timing_given = $value$plusargs("period_ns=%f", period_ns);
    timing_given = $value$plusargs("first_edge_ns=%f", first_edge_ns) && timing_given;
    if (!timing_given || period_ns <= 0.0 || first_edge_ns <= 0.0) begin
      $display("FAIL: +period_ns and +first_edge_ns must both be given and positive");
      $finish;
    end

    #(RUN_END);
    sample_total  = 0;
    unknown_total = 0;
    for (int number = 0; number < CASES; number++) begin
      sample_total  += samples[number];
      unknown_total += unknowns[number];
    end
    $display("tick_ready_reset_tb: %0d cases, %0d samples, %0d unknown outputs",
             CASES, sample_total, unknown_total);
    $finish;
  end

endmodule
