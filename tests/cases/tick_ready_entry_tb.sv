// ============================================================================
// tick_ready_entry_tb.sv
// Self-checking bench for power-down entry and reset
// ============================================================================

`timescale 1ns/1ps

module tick_ready_entry_tb;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------

  localparam realtime HALF_PERIOD      = 250.0;
  localparam realtime RESTART_MIN      = 150.0;
  localparam realtime RESTART_MAX      = 300.0;
  localparam realtime FIRST_EDGE_LIMIT = 500.0;
  localparam realtime RESET_HOLD       = 1_130.0;
  localparam realtime PD_AFTER         = 0.3;
  localparam realtime SETTLE           = 1.0;
  localparam realtime TOLERANCE        = 0.001;
  localparam realtime TIME_LIMIT       = 40_000.0;
  localparam int      RESET_CHECKS     = 6;
  localparam int      READY_EDGE       = 5;
  localparam int      STOP_EDGE        = 2;

  // --------------------------------------------------------------------------
  // Device and stimulus
  // --------------------------------------------------------------------------

  logic osc = 1'b0;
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
  // Restarts alternate between the shortest and longest ramp of the model.
  int restarts = 0;

  initial begin
    realtime restart_delay;

    forever begin
      wait (osc_pd === 1'b0);
      restart_delay = (restarts % 2 == 0) ? RESTART_MIN : RESTART_MAX;
      restarts++;

      fork
        begin
          #(restart_delay);
          forever begin
            osc = 1'b1;
            #(HALF_PERIOD);
            osc = 1'b0;
            #(HALF_PERIOD);
          end
        end
        wait (osc_pd !== 1'b0);
      join_any
      disable fork;

      check(osc === 1'b0, "osc_pd rises while osc is high");
      osc = 1'b0;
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

  function automatic bit same_time(input realtime first, input realtime second);
    return first > second - TOLERANCE && first < second + TOLERANCE;
  endfunction

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------

  realtime clk_rise        = 0.0;
  realtime last_pulse_rise = -1.0;
  realtime clk_ok_rise     = -1.0;
  realtime clk_ok_fall     = -1.0;
  realtime osc_pd_rise     = -1.0;
  bit      clk_high        = 0;
  bit      clk_ok_high     = 0;
  int      clk_rises       = 0;
  int      clk_pulses      = 0;
  int      clk_ok_rises    = 0;
  int      osc_rises       = 0;
  int      osc_pd_rises    = 0;

  // Pulse width
  always @(clk) begin
    if (clk === 1'b1) begin
      clk_rise = $realtime;
      clk_high = 1;
      clk_rises++;
    end else begin
      if (clk_high) begin
        check(same_time($realtime - clk_rise, HALF_PERIOD),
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
    if (!clk_ok_high && clk_ok === 1'b1) begin
      clk_ok_rise = $realtime;
      clk_ok_rises++;
    end
    clk_ok_high = (clk_ok === 1'b1);
  end

  // Oscillator
  always @(posedge osc) osc_rises++;

  // Macro power-down
  always @(posedge osc_pd) begin
    if (osc_pd === 1'b1) begin
      osc_pd_rises++;
      osc_pd_rise = $realtime;
    end
  end

  // --------------------------------------------------------------------------
  // Release marks
  // --------------------------------------------------------------------------

  realtime release_time         = -1.0;
  int      release_clk_rises    = 0;
  int      release_clk_pulses   = 0;
  int      release_clk_ok_rises = 0;
  int      release_osc_pd_rises = 0;

  task automatic mark_release();
    release_time         = $realtime;
    release_clk_rises    = clk_rises;
    release_clk_pulses   = clk_pulses;
    release_clk_ok_rises = clk_ok_rises;
    release_osc_pd_rises = osc_pd_rises;
  endtask

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  // The macro must stay parked with known outputs for the whole reset.
  task automatic hold_reset(input bit pd_level);
    pd    <= pd_level;
    rst_n <= 1'b0;
    #(SETTLE);

    // Macro parked in reset
    for (int step = 0; step < RESET_CHECKS; step++) begin
      check(clk === 1'b0,    $sformatf("clk is %b in reset", clk));
      check(clk_ok === 1'b0, $sformatf("clk_ok is %b in reset", clk_ok));
      check(osc_pd === 1'b1, $sformatf("osc_pd is %b in reset", osc_pd));
      check(osc === 1'b0,    $sformatf("osc is %b in reset", osc));
      #((RESET_HOLD - SETTLE) / RESET_CHECKS);
    end
    check(osc_rises == 0, $sformatf("osc rose %0d times in reset", osc_rises));
  endtask

  // The first clk edge must be the first osc edge since the release, and
  // clk_ok must stay low through the fourth rising osc edge and rise with
  // the fifth.
  task automatic expect_ready(input string after);
    realtime edge_time;

    for (int edge_index = 1; edge_index <= READY_EDGE; edge_index++) begin
      @(posedge osc);
      edge_time = $realtime;
      #(SETTLE);

      if (edge_index == 1) begin
        check(clk_rises == release_clk_rises + 1 && same_time(clk_rise, edge_time),
              $sformatf("clk rose %0d times by the first osc edge since %s, last at %0.3f ns",
                        clk_rises - release_clk_rises, after, clk_rise));
        check(edge_time - release_time < FIRST_EDGE_LIMIT,
              $sformatf("first clk edge comes %0.3f ns after %s",
                        edge_time - release_time, after));
      end

      check(clk_ok === (edge_index == READY_EDGE),
            $sformatf("clk_ok is %b after rising edge %0d since %s", clk_ok, edge_index, after));
    end

    check(clk_ok_rises == release_clk_ok_rises + 1 && same_time(clk_ok_rise, edge_time),
          $sformatf("clk_ok rises at %0.3f ns, rising edge %0d is at %0.3f ns",
                    clk_ok_rise, READY_EDGE, edge_time));
  endtask

  task automatic release_reset();
    mark_release();
    rst_n = 1'b1;
    #(SETTLE);
    check(osc_pd === 1'b0, "osc_pd falls with rst_n");
    check(clk === 1'b0, "clk is low at reset release");
  endtask

  task automatic start_from_reset();
    hold_reset(1'b0);
    release_reset();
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
    check(osc_pd_rises == release_osc_pd_rises + 1,
          $sformatf("osc_pd rose %0d times", osc_pd_rises - release_osc_pd_rises));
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
    mark_release();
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
    start_from_reset();
    repeat (3) @(posedge osc);
    #(SETTLE);
    check(clk === 1'b1, "clk runs after reset release");
    check(clk_ok === 1'b1, "clk_ok stays high after reset release");
    check(clk_pulses > release_clk_pulses, "clk pulses end after reset release");
    check(osc_pd_rises == release_osc_pd_rises,
          $sformatf("osc_pd rose %0d times after reset release", osc_pd_rises - release_osc_pd_rises));
  endtask

  // The stop flops start cleared, so the macro gives two whole clk pulses
  // and parks at the second falling osc edge without raising clk_ok.
  task automatic run_pd_at_release();
    realtime edge_time;
    int      parked_pulses;

    hold_reset(1'b1);
    release_reset();

    // First clk edge
    @(posedge osc);
    edge_time = $realtime;
    #(SETTLE);
    check(clk_rises == release_clk_rises + 1 && same_time(clk_rise, edge_time),
          $sformatf("clk rose %0d times by the first osc edge, last at %0.3f ns",
                    clk_rises - release_clk_rises, clk_rise));

    // Stop at the second falling edge
    repeat (STOP_EDGE) @(negedge osc);
    edge_time = $realtime;
    #(SETTLE);
    check(osc_pd === 1'b1, $sformatf("osc_pd is %b after falling edge %0d", osc_pd, STOP_EDGE));
    check(osc_pd_rises == release_osc_pd_rises + 1 && same_time(osc_pd_rise, edge_time),
          $sformatf("osc_pd rose %0d times, last at %0.3f ns, falling edge %0d is at %0.3f ns",
                    osc_pd_rises - release_osc_pd_rises, osc_pd_rise, STOP_EDGE, edge_time));
    check(clk_pulses == release_clk_pulses + STOP_EDGE,
          $sformatf("%0d clk pulses before the stop", clk_pulses - release_clk_pulses));

    // Macro parked
    parked_pulses = clk_pulses;
    #(8 * HALF_PERIOD);
    check(clk_pulses == parked_pulses, "no clk pulse while the macro is parked");
    check(clk_rises == release_clk_rises + STOP_EDGE,
          $sformatf("clk rose %0d times", clk_rises - release_clk_rises));
    check(osc === 1'b0, "osc is parked low");
    check(osc_pd === 1'b1, "osc_pd stays high");
    check(clk === 1'b0, "clk is low while parked");
    check(clk_ok === 1'b0, "clk_ok is low while parked");
    check(clk_ok_rises == 0, $sformatf("clk_ok rose %0d times", clk_ok_rises));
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
    end else if (case_name == "pd_at_release") begin
      run_pd_at_release();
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
