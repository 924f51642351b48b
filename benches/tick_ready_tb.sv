// ============================================================================
// tick_ready_tb.sv
// Self-checking testbench of the clock-ready counter
// ============================================================================

`timescale 1ns/1fs

module tick_ready_tb;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------

  localparam realtime PARK_DELAY  = 2.0;
  localparam realtime SETTLE      = 0.001;
  localparam realtime NEAR        = 0.01;
  localparam realtime TOLERANCE   = 0.0005;
  localparam realtime RESET_HOLD  = 1_000.0;
  localparam realtime SLEEP       = 3_000.0;
  localparam realtime TIME_LIMIT  = 5_000_000.0;
  localparam int      READY_EDGE  = 5;
  localparam int      STOP_EDGE   = 2;
  localparam int      RUN_PERIODS = 8;

  realtime period_ns;
  realtime first_edge_ns;
  realtime half_ns;

  // --------------------------------------------------------------------------
  // Device
  // --------------------------------------------------------------------------

  logic osc   = 1'b0;
  logic pd    = 1'bx;
  logic rst_n = 1'bx;
  wire  clk;
  wire  clk_ok;
  wire  osc_pd;

  tick_ready dut (
    .osc    (osc),
    .pd     (pd),
    .rst_n  (rst_n),
    .clk    (clk),
    .clk_ok (clk_ok),
    .osc_pd (osc_pd)
  );

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int    checks   = 0;
  int    failures = 0;
  string scenario = "start";

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns in %s: %s", $realtime, scenario, what);
    end
  endtask

  function automatic bit same_time(input realtime first, input realtime second);
    return first > second - TOLERANCE && first < second + TOLERANCE;
  endfunction

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic finish();
    $display("tick_ready_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  endtask

  // --------------------------------------------------------------------------
  // pd driver
  // --------------------------------------------------------------------------

  realtime pd_rise_time  = -1.0;
  realtime pd_fall_time  = -1.0;
  realtime rst_rise_time = -1.0;
  realtime rst_fall_time = -1.0;

  task automatic drive_pd(input logic level);
    if (level === 1'b1 && pd !== 1'b1) pd_rise_time = $realtime;
    if (level === 1'b0 && pd !== 1'b0) pd_fall_time = $realtime;
    pd = level;
  endtask

  task automatic drive_rst_n(input logic level);
    if (level === 1'b1 && rst_n !== 1'b1) rst_rise_time = $realtime;
    if (level === 1'b0 && rst_n !== 1'b0) rst_fall_time = $realtime;
    rst_n = level;
  endtask

  // --------------------------------------------------------------------------
  // Oscillator macro model
  // --------------------------------------------------------------------------

  // OSC parks low PARK_DELAY after PD rises and starts again with a rising
  // edge first_edge_ns after PD falls. An osc edge can carry a pd change in
  // the same time step (pd_edge_*). PD_FIRST and OSC_FIRST assign both before
  // any process runs. OSC_THEN_PD lets the flops take the edge first and
  // queues pd behind their nonblocking updates, so gates see both in one
  // pass. This stands for pd falling inside a flop's clock-to-output delay.
  localparam int PD_FIRST    = 0;
  localparam int OSC_FIRST   = 1;
  localparam int OSC_THEN_PD = 2;

  int      osc_rises     = 0;
  int      osc_falls     = 0;
  realtime osc_rise_time = -1.0;
  realtime osc_fall_time = -1.0;
  int      pd_edge_fall  = 0;
  int      pd_edge_rise  = 0;
  logic    pd_edge_level = 1'b0;
  int      pd_edge_order = PD_FIRST;

  task automatic move_osc(input logic level, input bit with_pd);
    if (level) begin
      osc_rises++;
      osc_rise_time = $realtime;
    end else begin
      osc_falls++;
      osc_fall_time = $realtime;
    end
    if (with_pd && pd_edge_order == PD_FIRST) begin
      drive_pd(pd_edge_level);
      osc = level;
    end else if (with_pd && pd_edge_order == OSC_FIRST) begin
      osc = level;
      drive_pd(pd_edge_level);
    end else if (with_pd) begin
      osc = level;
      #0;
      if (pd_edge_level) pd_rise_time = $realtime;
      else               pd_fall_time = $realtime;
      pd <= pd_edge_level;
    end else begin
      osc = level;
    end
  endtask

  initial begin
    forever begin
      wait (osc_pd === 1'b0);
      fork
        begin
          #(first_edge_ns);
          forever begin
            move_osc(1'b1, osc_rises + 1 == pd_edge_rise);
            #(half_ns);
            move_osc(1'b0, osc_falls + 1 == pd_edge_fall);
            #(half_ns);
          end
        end
        wait (osc_pd !== 1'b0);
      join_any
      disable fork;
      if (osc !== 1'b0) begin
        #(PARK_DELAY);
        move_osc(1'b0, 1'b0);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------

  // seen: a falling edge found pd high, so CLK_OK is low and the count is
  // held at zero until pd falls. stop_edges counts those falling edges since
  // pd rose. The flags either_fall and either_rise mark an edge that pd
  // meets in the same time step, where the netlist may order the two events
  // either way. The model then takes the device's choice.
  bit seen        = 1'b0;
  int count       = 0;
  int stop_edges  = 0;
  bit either_fall = 1'b0;
  bit either_rise = 1'b0;
  bit count_slack = 1'b0;
  bit running     = 1'b0;

  function automatic bit expected_ok();
    return !seen && count >= READY_EDGE;
  endfunction

  always @(negedge osc) begin
    if (running && rst_n === 1'b1) begin
      logic ok_before;
      bit   pd_at_edge;
      bit   seen_before;
      int   count_before;
      ok_before    = clk_ok;
      seen_before  = seen;
      count_before = count;
      pd_at_edge   = (pd === 1'b1);
      if (pd_at_edge) begin
        stop_edges++;
        seen  = 1'b1;
        count = 0;
      end
      #(SETTLE);

      // CLK_OK is high before every such edge, so its fall shows the choice
      if (either_fall) begin
        either_fall = 1'b0;
        check(ok_before === 1'b1 && !seen_before, "clk_ok is high before a shared pd and osc edge");
        stop_edges = 0;
        seen       = 1'b0;
        count      = count_before;
        if (clk_ok === 1'b0) begin
          count      = 0;
          seen       = (pd === 1'b1);
          stop_edges = (pd === 1'b1);
        end
      end

      check(clk_ok === expected_ok(),
            $sformatf("clk_ok is %b after falling edge %0d, expected %b (seen %b, count %0d)",
                      clk_ok, osc_falls, expected_ok(), seen, count));
      check(osc_pd === (stop_edges >= STOP_EDGE && pd === 1'b1),
            $sformatf("osc_pd is %b after falling edge %0d, %0d edges with pd high",
                      osc_pd, osc_falls, stop_edges));
    end
  end

  always @(posedge osc) begin
    if (running && rst_n === 1'b1) begin
      if (!seen)
        count++;
      #(SETTLE);

      if (either_rise) begin
        either_rise = 1'b0;
        count_slack = 1'b1;
      end
      if (count_slack && count == READY_EDGE - 1 && clk_ok === 1'b1) begin
        count       = READY_EDGE;
        count_slack = 1'b0;
      end else if (count_slack && count == READY_EDGE && clk_ok === 1'b0) begin
        count       = READY_EDGE - 1;
        count_slack = 1'b0;
      end else if (count >= READY_EDGE) begin
        count_slack = 1'b0;
      end

      check(clk_ok === expected_ok(),
            $sformatf("clk_ok is %b after rising edge %0d, expected %b (seen %b, count %0d)",
                      clk_ok, osc_rises, expected_ok(), seen, count));
      check(clk === 1'b1, $sformatf("clk is %b after rising edge %0d", clk, osc_rises));
    end
  end

  always @(posedge pd) stop_edges = 0;

  always @(negedge pd) begin
    if (seen) begin
      seen  = 1'b0;
      count = 0;
    end
    stop_edges = 0;
  end

  task automatic clear_reference();
    seen       = 1'b0;
    count      = 0;
    stop_edges = 0;
  endtask

  always @(negedge rst_n) begin
    clear_reference();
    #(SETTLE);
    if (running) begin
      check(clk === 1'b0,    $sformatf("clk is %b in reset", clk));
      check(clk_ok === 1'b0, $sformatf("clk_ok is %b in reset", clk_ok));
      check(osc_pd === 1'b1, $sformatf("osc_pd is %b in reset", osc_pd));
    end
  end

  always @(posedge rst_n) begin
    clear_reference();
    #(SETTLE);
    if (running) begin
      check(osc_pd === 1'b0, $sformatf("osc_pd is %b after reset release", osc_pd));
      check(clk_ok === 1'b0, $sformatf("clk_ok is %b after reset release", clk_ok));
    end
  end

  // --------------------------------------------------------------------------
  // Output monitors
  // --------------------------------------------------------------------------

  // A process woken by a change that finds the old value again has seen a
  // pulse of zero width.
  logic    clk_last      = 1'b0;
  logic    clk_ok_last   = 1'b0;
  logic    osc_pd_last   = 1'b1;
  realtime clk_rise_time = -1.0;
  realtime osc_pd_rise   = -1.0;
  int      clk_pulses    = 0;
  int      clk_ok_rises  = 0;
  int      clk_ok_falls  = 0;
  int      osc_pd_rises  = 0;

  always @(clk) begin
    if (running) begin
      check(known(clk), $sformatf("clk is %b", clk));
      check(clk !== clk_last, "clk pulse of zero width");
      if (clk === 1'b1 && clk_last !== 1'b1) begin
        clk_rise_time = $realtime;
        check(osc === 1'b1 && same_time($realtime, osc_rise_time),
              $sformatf("clk rises at %0.3f ns, last osc rise at %0.3f ns", $realtime, osc_rise_time));
      end
      if (clk === 1'b0 && clk_last === 1'b1) begin
        clk_pulses++;
        check(same_time($realtime - clk_rise_time, half_ns) || rst_n === 1'b0,
              $sformatf("clk pulse from %0.3f ns lasts %0.3f ns, half period %0.3f ns",
                        clk_rise_time, $realtime - clk_rise_time, half_ns));
      end
    end
    clk_last = clk;
  end

  always @(clk_ok) begin
    if (running) begin
      check(known(clk_ok), $sformatf("clk_ok is %b", clk_ok));
      check(clk_ok !== clk_ok_last, "clk_ok pulse of zero width");
      if (clk_ok === 1'b1 && clk_ok_last !== 1'b1) begin
        clk_ok_rises++;
        check(same_time($realtime, osc_rise_time),
              $sformatf("clk_ok rises at %0.3f ns, last osc rise at %0.3f ns", $realtime, osc_rise_time));
      end
      if (clk_ok === 1'b0 && clk_ok_last === 1'b1) begin
        clk_ok_falls++;
        check(same_time($realtime, osc_fall_time) || rst_n === 1'b0,
              $sformatf("clk_ok falls at %0.3f ns, last osc fall at %0.3f ns", $realtime, osc_fall_time));
      end
    end
    clk_ok_last = clk_ok;
  end

  always @(osc_pd) begin
    if (running) begin
      check(known(osc_pd), $sformatf("osc_pd is %b", osc_pd));
      check(osc_pd !== osc_pd_last, "osc_pd pulse of zero width");
      if (osc_pd === 1'b1 && osc_pd_last !== 1'b1) begin
        osc_pd_rises++;
        osc_pd_rise = $realtime;
        check(rst_n === 1'b0 || (osc === 1'b0 && pd === 1'b1 && same_time($realtime, osc_fall_time)),
              $sformatf("osc_pd rises at %0.3f ns with osc %b and pd %b, last osc fall at %0.3f ns",
                        $realtime, osc, pd, osc_fall_time));
      end
      if (osc_pd === 1'b0 && osc_pd_last === 1'b1) begin
        check(same_time($realtime, pd_fall_time) || same_time($realtime, rst_rise_time),
              $sformatf("osc_pd falls at %0.3f ns, pd fell at %0.3f ns, rst_n rose at %0.3f ns",
                        $realtime, pd_fall_time, rst_rise_time));
        check($realtime > osc_pd_rise, "osc_pd pulse of zero width");
      end
    end
    osc_pd_last = osc_pd;
  end

  // CLK must be low while the macro is asked to park, whatever OSC does
  always @(posedge osc_pd or negedge rst_n) begin
    #(SETTLE);
    if (running)
      check(clk === 1'b0, $sformatf("clk is %b with osc_pd %b and rst_n %b", clk, osc_pd, rst_n));
  end

  always @(negedge osc) begin
    if (running && rst_n === 1'b1 && osc_pd === 1'b0)
      check(same_time(clk_rise_time, osc_rise_time),
            $sformatf("osc pulse from %0.3f ns has no clk pulse", osc_rise_time));
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------

  task automatic run_periods(input int periods);
    repeat (periods) @(posedge osc);
    #(SETTLE);
  endtask

  task automatic power_on(input logic pd_level);
    drive_rst_n(1'b0);
    drive_pd(pd_level);
    #(RESET_HOLD);
    drive_rst_n(1'b1);
  endtask

  task automatic expect_ready(input string after);
    run_periods(RUN_PERIODS);
    check(clk_ok === 1'b1, $sformatf("clk_ok is %b %0d periods after %s", clk_ok, RUN_PERIODS, after));
  endtask

  // pd goes high at a phase of the period after a rising edge
  task automatic raise_pd_at(input real phase);
    @(posedge osc);
    #(phase * period_ns);
    drive_pd(1'b1);
  endtask

  // --------------------------------------------------------------------------
  // Scenarios
  // --------------------------------------------------------------------------

  task automatic reset_pd_low();
    scenario = "reset_pd_low";
    power_on(1'b0);
    expect_ready("reset release with pd low");
  endtask

  task automatic reset_pd_high();
    int pulses;
    int rises;

    scenario = "reset_pd_high";

    power_on(1'b1);
    pulses = clk_pulses;
    rises  = osc_pd_rises;
    #(first_edge_ns + (STOP_EDGE + 2) * period_ns);
    check(clk_pulses - pulses == STOP_EDGE,
          $sformatf("%0d clk pulses after reset release with pd high", clk_pulses - pulses));
    check(osc_pd_rises - rises == 1 && osc_pd === 1'b1, "macro parked after reset release with pd high");
    check(clk_ok === 1'b0, "clk_ok stays low after reset release with pd high");
    drive_pd(1'b0);
    expect_ready("wake-up after reset with pd high");
  endtask

  task automatic sleep_at(input real phase);
    int rises;
    int pulses;

    scenario = $sformatf("sleep_at %0g", phase);

    rises = osc_pd_rises;
    raise_pd_at(phase);
    #(SLEEP);
    check(osc_pd_rises - rises == 1 && osc_pd === 1'b1,
          $sformatf("macro parked once in a sleep from phase %0.3f", phase));
    check(osc === 1'b0 && clk === 1'b0 && clk_ok === 1'b0,
          $sformatf("osc %b, clk %b, clk_ok %b asleep", osc, clk, clk_ok));
    pulses = clk_pulses;
    #(SLEEP / 4);
    check(clk_pulses == pulses, "no clk pulse while parked");
    drive_pd(1'b0);
    expect_ready("wake-up");
  endtask

  // A pulse seen by no falling edge changes nothing. One falling edge
  // clears CLK_OK and restarts the count, two park the macro briefly.
  task automatic short_pd(input real length, input real phase);
    int falls;
    int rises;
    int ok_falls;

    scenario = $sformatf("short_pd %0g %0g", length, phase);

    raise_pd_at(phase);
    falls    = osc_falls;
    rises    = osc_pd_rises;
    ok_falls = clk_ok_falls;
    #(length * period_ns);
    falls = osc_falls - falls;
    drive_pd(1'b0);
    #(SETTLE);

    check(osc_pd_rises - rises == (falls >= STOP_EDGE),
          $sformatf("pd pulse of %0.2f periods at phase %0.2f: %0d falling edges, osc_pd rose %0d times",
                    length, phase, falls, osc_pd_rises - rises));
    check((clk_ok_falls - ok_falls == 1) == (falls >= 1),
          $sformatf("pd pulse of %0.2f periods at phase %0.2f: %0d falling edges, clk_ok fell %0d times",
                    length, phase, falls, clk_ok_falls - ok_falls));
    check(clk_ok === (falls == 0),
          $sformatf("clk_ok is %b at the end of a pd pulse over %0d falling edges", clk_ok, falls));
    expect_ready("a short pd pulse");
  endtask

  // pd falls at a falling edge chosen by index, in its time step when the
  // offset is zero
  task automatic pd_falls_at_fall(input int index, input int order, input realtime offset);
    int rises;

    scenario = $sformatf("pd_falls_at_fall %0d %0d %0g", index, order, offset);

    @(posedge osc);
    #(NEAR);
    drive_pd(1'b1);
    rises = osc_pd_rises;
    if (offset == 0.0) begin
      pd_edge_level = 1'b0;
      pd_edge_order = order;
      pd_edge_fall  = osc_falls + index;
      either_fall   = (index == 1);
      wait (pd === 1'b0);
      pd_edge_fall  = 0;
    end else begin
      #(half_ns + (index - 1) * period_ns - NEAR + offset);
      drive_pd(1'b0);
    end
    #(SETTLE);
    check(osc_pd_rises - rises == (index >= STOP_EDGE && offset > 0.0),
          $sformatf("pd falling %0.3f ns from falling edge %0d (order %0d): osc_pd rose %0d times",
                    offset, index, order, osc_pd_rises - rises));
    expect_ready("pd falling at a falling edge");
  endtask

  // pd falls in the time step of the rising edge between stop1 and stop2
  task automatic pd_falls_at_rise(input int order);
    scenario = $sformatf("pd_falls_at_rise %0d", order);

    @(posedge osc);
    #(NEAR);
    drive_pd(1'b1);
    pd_edge_level = 1'b0;
    pd_edge_order = order;
    pd_edge_rise  = osc_rises + 1;
    either_rise   = 1'b1;
    wait (pd === 1'b0);
    pd_edge_rise  = 0;
    expect_ready("pd falling at a rising edge");
  endtask

  // pd rises in the time step of a falling edge
  task automatic pd_rises_at_fall(input int order);
    scenario = $sformatf("pd_rises_at_fall %0d", order);

    @(posedge osc);
    pd_edge_level = 1'b1;
    pd_edge_order = order;
    pd_edge_fall  = osc_falls + 1;
    either_fall   = 1'b1;
    wait (pd === 1'b1);
    pd_edge_fall  = 0;
    #(SLEEP);
    check(osc_pd === 1'b1 && clk_ok === 1'b0, "parked after pd rising at a falling edge");
    drive_pd(1'b0);
    expect_ready("wake-up after pd rising at a falling edge");
  endtask

  // pd rises again soon after a wake-up, before and after the first edge
  task automatic pd_soon_after_wake(input realtime delay);
    scenario = $sformatf("pd_soon_after_wake %0g", delay);

    raise_pd_at(0.3);
    #(SLEEP);
    drive_pd(1'b0);
    #(delay);
    drive_pd(1'b1);
    #(SLEEP);
    check(osc_pd === 1'b1 && clk_ok === 1'b0,
          $sformatf("parked again after pd rose %0.1f ns after a wake-up", delay));
    drive_pd(1'b0);
    expect_ready("wake-up after a second request");
  endtask

  task automatic reset_while(input string when, input real phase, input logic pd_level);
    int pulses;

    scenario = $sformatf("reset_while %s %0g %0d", when, phase, pd_level);

    if (when == "asleep") begin
      raise_pd_at(0.3);
      #(SLEEP);
    end else begin
      @(posedge osc);
      #(phase * period_ns);
    end
    drive_rst_n(1'b0);
    #(PARK_DELAY + SETTLE);
    drive_pd(pd_level);
    pulses = clk_pulses;
    #(RESET_HOLD);
    check(clk_pulses == pulses && osc === 1'b0, $sformatf("macro parked in a reset %s", when));
    pulses = clk_pulses;
    drive_rst_n(1'b1);
    if (pd_level) begin
      #(first_edge_ns + (STOP_EDGE + 2) * period_ns);
      check(osc_pd === 1'b1 && clk_pulses - pulses == STOP_EDGE,
            $sformatf("%0d clk pulses before parking after a reset %s with pd high",
                      clk_pulses - pulses, when));
      drive_pd(1'b0);
    end
    expect_ready($sformatf("a reset %s", when));
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  localparam int LENGTHS = 9;
  localparam int PHASES  = 4;
  real lengths [LENGTHS] = '{0.1, 0.3, 0.4, 0.6, 0.9, 1.1, 1.6, 1.85, 2.1};
  real phases  [PHASES]  = '{0.05, 0.3, 0.55, 0.8};

  initial begin
    bit timing_given;
    int last_order;

    timing_given = $value$plusargs("period_ns=%f", period_ns);
    timing_given = $value$plusargs("first_edge_ns=%f", first_edge_ns) && timing_given;
    if (!timing_given || period_ns <= 4 * PARK_DELAY || first_edge_ns <= 0.0) begin
      failures++;
      $display("FAIL: +period_ns and +first_edge_ns must both be given and positive");
      finish();
    end
    half_ns = period_ns / 2.0;
    $display("tick_ready_tb: period %0.3f ns, first edge %0.3f ns", period_ns, first_edge_ns);

    // The kit's cell models have no delay, so in the netlist pd would fall
    // after stop2 has reached osc_pd, which is a real sleep of zero length.
    last_order = OSC_THEN_PD;
    if ($test$plusargs("netlist")) begin
      last_order = OSC_FIRST;
      $display("tick_ready_tb: netlist run, pd inside the clock-to-output delay is left to the RTL run");
    end

    // Reset from unknown levels, late enough that no process misses the edge
    #(SETTLE);
    drive_rst_n(1'b0);
    drive_pd(1'b0);
    #(SETTLE);
    running = 1'b1;

    // Reset
    reset_pd_low();
    reset_pd_high();

    // Sleep from every phase
    foreach (phases[index])
      sleep_at(phases[index]);
    sleep_at(0.5 - NEAR / period_ns);
    sleep_at(0.5 + NEAR / period_ns);
    sleep_at(1.0 - NEAR / period_ns);

    // Short pd pulses
    foreach (lengths[length_index])
      foreach (phases[phase_index])
        short_pd(lengths[length_index], phases[phase_index]);

    // pd at the flops' clock edges
    for (int order = PD_FIRST; order <= last_order; order++) begin
      pd_falls_at_fall(STOP_EDGE, order, 0.0);
      pd_falls_at_fall(1, order, 0.0);
      pd_falls_at_rise(order);
      pd_rises_at_fall(order);
    end
    pd_falls_at_fall(STOP_EDGE, PD_FIRST, -NEAR);
    pd_falls_at_fall(STOP_EDGE, PD_FIRST, NEAR);

    // Requests close to a wake-up
    pd_soon_after_wake(first_edge_ns / 2.0);
    pd_soon_after_wake(first_edge_ns + 0.3 * period_ns);

    // Reset at any time
    reset_while("in a high phase", 0.25, 1'b0);
    reset_while("in a low phase", 0.75, 1'b0);
    reset_while("in a high phase", 0.25, 1'b1);
    reset_while("asleep", 0.0, 1'b0);
    reset_while("asleep", 0.0, 1'b1);

    finish();
  end

  initial begin
    #(TIME_LIMIT);
    failures++;
    $display("FAIL: time limit of %0.0f ns reached", TIME_LIMIT);
    finish();
  end

endmodule
