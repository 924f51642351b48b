// ============================================================================
// tick_ready_entry_tb.sv
// Self-checking bench for power-down entry and reset
// ============================================================================

`timescale 1ns/1ps

module tick_ready_entry_tb;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------

  localparam realtime HALF_PERIOD = 250.0;
  localparam realtime START_DELAY = 150.0;
  localparam realtime PD_AFTER    = 0.3;
  localparam realtime SETTLE      = 1.0;
  localparam realtime TOLERANCE   = 0.001;
  localparam realtime TIME_LIMIT  = 40_000.0;
  localparam int      READY_EDGE  = 5;

  // --------------------------------------------------------------------------
  // Device and stimulus
  // --------------------------------------------------------------------------

  logic osc_raw;
  logic osc;
  logic pd;
  logic rst_n;
  logic clk;
  logic clk_ok;
  logic osc_pd;

  int passed = 0;
  int failed = 0;

  tick_ready dut (
    .osc    (osc),
    .pd     (pd),
    .rst_n  (rst_n),
    .clk    (clk),
    .clk_ok (clk_ok),
    .osc_pd (osc_pd)
  );

  // --------------------------------------------------------------------------
  // Oscillator macro model
  // --------------------------------------------------------------------------

  // The macro pulls osc low at once while its PD pin is high, so a badly
  // timed osc_pd would cut the running pulse and show up as a short clk.
  assign osc = osc_raw & (osc_pd === 1'b0);

  initial begin
    osc_raw = 1'b0;
    forever begin
      #(HALF_PERIOD);
      if (osc_pd !== 1'b0) begin
        wait (osc_pd === 1'b0);
        #(START_DELAY);
      end
      osc_raw = 1'b1;
      #(HALF_PERIOD);
      osc_raw = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic report();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  endtask

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------

  realtime clk_rise        = 0.0;
  realtime last_pulse_rise = -1.0;
  realtime clk_ok_fall     = -1.0;
  bit      clk_high        = 0;
  bit      clk_ok_high     = 0;
  int      clk_pulses      = 0;
  int      osc_pd_rises    = 0;

  // Pulse width
  always @(clk) begin
    if (clk === 1'b1) begin
      clk_rise = $realtime;
      clk_high = 1;
    end else begin
      if (clk_high) begin
        check($realtime - clk_rise > HALF_PERIOD - TOLERANCE &&
              $realtime - clk_rise < HALF_PERIOD + TOLERANCE,
              $sformatf("clk pulse from %0.3f ns lasts %0.3f ns, osc high time is %0.3f ns",
                        clk_rise, $realtime - clk_rise, HALF_PERIOD));
        clk_pulses++;
        last_pulse_rise = clk_rise;
      end
      clk_high = 0;
      if ($realtime > 0.0)
        check(clk === 1'b0, $sformatf("clk is %b", clk));
    end
  end

  // Ready flag
  always @(clk_ok) begin
    if (clk_ok_high && clk_ok !== 1'b1)
      clk_ok_fall = $realtime;
    clk_ok_high = (clk_ok === 1'b1);
  end

  // Macro power-down
  always @(posedge osc_pd) begin
    if (osc_pd === 1'b1) begin
      osc_pd_rises++;
      check(osc_raw === 1'b0, "osc_pd rises while osc is high");
    end
  end

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  task automatic expect_outputs_low(input string when);
    check(clk === 1'b0,    $sformatf("clk is %b %s", clk, when));
    check(clk_ok === 1'b0, $sformatf("clk_ok is %b %s", clk_ok, when));
    check(osc_pd === 1'b0, $sformatf("osc_pd is %b %s", osc_pd, when));
  endtask

  // clk_ok must stay low through the fourth rising osc edge and be high
  // right after the fifth.
  task automatic expect_ready(input string after);
    for (int edge_index = 1; edge_index <= READY_EDGE; edge_index++) begin
      @(posedge osc);
      #(SETTLE);
      check(clk_ok === (edge_index == READY_EDGE),
            $sformatf("clk_ok is %b after rising edge %0d since %s", clk_ok, edge_index, after));
    end
  endtask

  task automatic start_from_reset();
    pd    <= 1'b0;
    rst_n <= 1'b0;
    #(SETTLE);
    expect_outputs_low("in reset");

    // Release while osc is high
    @(posedge osc);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    expect_ready("reset release");
  endtask

  task automatic run_entry(input bit pd_after_rise);
    realtime pd_time;
    int      parked_pulses;

    start_from_reset();
    repeat (3) @(posedge osc);

    // Power-down request
    if (pd_after_rise) begin
      @(posedge osc);
      #(PD_AFTER);
    end else begin
      @(negedge osc);
      #(HALF_PERIOD / 2);
    end
    check(clk_ok === 1'b1, "clk_ok is high when pd rises");
    pd_time = $realtime;
    pd = 1'b1;

    #(8 * HALF_PERIOD);
    check(osc_pd === 1'b1, "osc_pd is high in power-down");
    check(osc_pd_rises == 1, $sformatf("osc_pd rose %0d times", osc_pd_rises));
    check(clk === 1'b0, "clk is low in power-down");
    check(clk_ok === 1'b0, "clk_ok is low in power-down");
    check(last_pulse_rise > pd_time, "a clk pulse follows the pd request");
    check(clk_ok_fall > pd_time && clk_ok_fall < last_pulse_rise,
          $sformatf("clk_ok falls at %0.3f ns, last clk pulse rises at %0.3f ns",
                    clk_ok_fall, last_pulse_rise));

    parked_pulses = clk_pulses;
    #(8 * HALF_PERIOD);
    check(clk_pulses == parked_pulses, "no clk pulse while the macro is parked");

    // Release from power-down
    pd = 1'b0;
    #(SETTLE);
    check(osc_pd === 1'b0, "osc_pd falls with pd");
    check(clk_ok === 1'b0, "clk_ok is low at power-down release");
    expect_ready("power-down release");
    repeat (3) @(posedge osc);
    #(SETTLE);
    check(clk === 1'b1, "clk runs after power-down release");
  endtask

  task automatic run_reset();
    int pulses_at_release;

    pd    <= 1'b0;
    rst_n <= 1'b0;
    #(SETTLE);
    expect_outputs_low("at reset start");

    // Oscillator running in reset
    repeat (6) begin
      @(osc_raw);
      #(SETTLE);
      expect_outputs_low("in reset with osc running");
    end

    // Release while osc is low
    @(negedge osc);
    #(HALF_PERIOD / 2);
    pulses_at_release = clk_pulses;
    rst_n = 1'b1;
    expect_ready("reset release");
    check(clk_pulses > pulses_at_release, "clk runs after reset release");
  endtask

  // --------------------------------------------------------------------------
  // Case selection
  // --------------------------------------------------------------------------

  initial begin
    string case_name;

    if (!$value$plusargs("case=%s", case_name))
      case_name = "";

    if (case_name == "entry_after_rise") begin
      run_entry(1'b1);
    end else if (case_name == "entry_while_low") begin
      run_entry(1'b0);
    end else if (case_name == "reset") begin
      run_reset();
    end else begin
      failed++;
      $display("FAIL: unknown case '%s'", case_name);
    end
    report();
  end

  initial begin
    #(TIME_LIMIT);
    failed++;
    $display("FAIL: time limit of %0.0f ns reached", TIME_LIMIT);
    report();
  end

endmodule
