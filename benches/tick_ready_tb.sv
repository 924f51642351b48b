// ============================================================================
// tick_ready_tb.sv
// Self-checking testbench of the clock-ready counter
// ============================================================================

`timescale 1ns/1fs

module tick_ready_tb;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------

  localparam realtime PARK_DELAY   = 2.0;
  localparam realtime SETTLE       = 0.001;
  localparam realtime NEAR         = 0.01;
  localparam realtime TOLERANCE    = 0.0005;
  localparam realtime RESET_HOLD   = 1_000.0;
  localparam realtime SLEEP        = 3_000.0;
  localparam realtime TIME_LIMIT   = 20_000_000.0;
  localparam int      READY_EDGE   = 5;
  localparam int      STOP_EDGE    = 2;
  localparam int      RUN_PERIODS  = 8;
  localparam int      FORCED_EDGES = 6;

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
  // pd and rst_n drivers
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
  // pass. This stands for pd changing inside a flop's clock-to-output delay.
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

  // The counter acts on the level of pd at each falling edge of OSC.
  // low_falls and high_falls count the last falling edges in a row that
  // found pd low or high. Reset counts as two edges with pd high, so it
  // parks. CLK_OK is high after READY_EDGE edges with pd low. A park is
  // requested by STOP_EDGE edges with pd high, once a falling edge has found
  // pd high since pd last fell, and by reset, which reaches the park only
  // while OSC is low. A park ends only when pd falls, outside reset. CLK
  // passes an OSC pulse when, as OSC rises, reset is not latched and pd is
  // low or fewer than STOP_EDGE edges in a row found it high.
  bit running     = 1'b0;
  int low_falls   = 0;
  int high_falls  = STOP_EDGE;
  bit held        = 1'b0;
  bit reset_park  = 1'b1;
  bit parked      = 1'b1;
  bit enabled     = 1'b0;
  bit reset_cut   = 1'b0;
  bit forcing     = 1'b0;

  function automatic bit expected_ok();
    return low_falls >= READY_EDGE;
  endfunction

  task automatic update_park();
    if (osc === 1'b0)
      reset_park = (rst_n !== 1'b1);
    if (pd === 1'b0 && !reset_park)
      parked = 1'b0;
    else if (reset_park || (held && high_falls >= STOP_EDGE))
      parked = 1'b1;
  endtask

  task automatic take_sample(input bit high);
    if (high) begin
      high_falls = (high_falls < STOP_EDGE) ? high_falls + 1 : STOP_EDGE;
      low_falls  = 0;
      held       = 1'b1;
    end else begin
      low_falls  = (low_falls < READY_EDGE) ? low_falls + 1 : READY_EDGE;
      high_falls = 0;
    end
  endtask

  always @(negedge osc) begin
    if (running && rst_n === 1'b1)
      take_sample(pd === 1'b1);
    update_park();
    #(SETTLE);
    if (running && !reset_cut) begin
      if (!forcing)
        check(clk_ok === expected_ok(),
              $sformatf("clk_ok is %b after falling edge %0d, expected %b (%0d edges with pd low)",
                        clk_ok, osc_falls, expected_ok(), low_falls));
      check(osc_pd === parked,
            $sformatf("osc_pd is %b after falling edge %0d, expected %b (%0d edges with pd high)",
                      osc_pd, osc_falls, parked, high_falls));
    end
  end

  always @(posedge osc) begin
    enabled = !reset_park && (pd !== 1'b1 || high_falls < STOP_EDGE);
    #(SETTLE);
    if (running && !reset_cut)
      check(clk === enabled,
            $sformatf("clk is %b after rising edge %0d, expected %b (pd %b, %0d edges with pd high)",
                      clk, osc_rises, enabled, pd, high_falls));
  end

  always @(pd) begin
    if (pd !== 1'b1)
      held = 1'b0;
    update_park();
    #(SETTLE);
    if (running && !reset_cut)
      check(osc_pd === parked,
            $sformatf("osc_pd is %b after pd went %b, expected %b", osc_pd, pd, parked));
  end

  always @(rst_n) begin
    if (rst_n !== 1'b1) begin
      low_falls  = 0;
      high_falls = STOP_EDGE;
      held       = 1'b0;
    end
    update_park();
    #(SETTLE);
    if (running && !reset_cut) begin
      check(clk_ok === expected_ok(), $sformatf("clk_ok is %b after rst_n went %b", clk_ok, rst_n));
      check(osc_pd === parked,
            $sformatf("osc_pd is %b after rst_n went %b, expected %b", osc_pd, rst_n, parked));
    end
  end

  // --------------------------------------------------------------------------
  // Reset at a rising edge
  // --------------------------------------------------------------------------

  // A reset asserted in the same time step as a rising OSC edge may reach
  // the latches before or after they close. That OSC pulse and its CLK
  // pulse may then end at the park, PARK_DELAY later. The model takes the
  // device's choice once the park latch has settled.
  always @(posedge osc or negedge rst_n) begin
    if (running && rst_n === 1'b0 && same_time(rst_fall_time, osc_rise_time)) begin
      reset_cut = 1'b1;
      #(SETTLE);
      check(clk === osc || clk === 1'b0, $sformatf("clk is %b with osc %b at a reset", clk, osc));
      reset_park = osc_pd;
      parked     = osc_pd;
      #(PARK_DELAY);
      reset_cut  = 1'b0;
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
  int      clk_pulses    = 0;
  int      clk_pd_high   = 0;
  int      clk_ok_rises  = 0;
  int      clk_ok_falls  = 0;
  int      osc_pd_rises  = 0;

  function automatic bit reset_at_rise();
    return rst_n === 1'b0 && same_time(rst_fall_time, osc_rise_time);
  endfunction

  always @(clk) begin
    if (running) begin
      check(known(clk), $sformatf("clk is %b", clk));
      check(clk !== clk_last || reset_at_rise(), "clk pulse of zero width");
      if (clk === 1'b1 && clk_last !== 1'b1) begin
        clk_rise_time = $realtime;
        if (pd === 1'b1) clk_pd_high++;
        check(osc === 1'b1 && same_time($realtime, osc_rise_time),
              $sformatf("clk rises at %0.3f ns, last osc rise at %0.3f ns", $realtime, osc_rise_time));
      end
      if (clk === 1'b0 && clk_last === 1'b1) begin
        clk_pulses++;
        check(same_time($realtime - clk_rise_time, half_ns)
              || (reset_at_rise() && $realtime - clk_rise_time < PARK_DELAY + TOLERANCE),
              $sformatf("clk pulse from %0.3f ns lasts %0.3f ns, half period %0.3f ns",
                        clk_rise_time, $realtime - clk_rise_time, half_ns));
      end
    end
    clk_last = clk;
  end

  // CLK_OK changes half a period away from the rising CLK edge that
  // samples it, or with reset.
  always @(clk_ok) begin
    if (running) begin
      check(known(clk_ok), $sformatf("clk_ok is %b", clk_ok));
      check(clk_ok !== clk_ok_last, "clk_ok pulse of zero width");
      if (clk_ok === 1'b1 && clk_ok_last !== 1'b1) begin
        clk_ok_rises++;
        check(same_time($realtime, osc_fall_time) && osc === 1'b0,
              $sformatf("clk_ok rises at %0.3f ns, last osc fall at %0.3f ns", $realtime, osc_fall_time));
      end
      if (clk_ok === 1'b0 && clk_ok_last === 1'b1) begin
        clk_ok_falls++;
        check((same_time($realtime, osc_fall_time) && osc === 1'b0) || rst_n === 1'b0,
              $sformatf("clk_ok falls at %0.3f ns, last osc fall at %0.3f ns", $realtime, osc_fall_time));
      end
    end
    clk_ok_last = clk_ok;
  end

  // osc_pd rises only while OSC is low, but for a reset at a rising edge,
  // and falls only when pd falls or reset ends.
  always @(osc_pd) begin
    if (running) begin
      check(known(osc_pd), $sformatf("osc_pd is %b", osc_pd));
      check(osc_pd !== osc_pd_last || reset_at_rise(), "osc_pd pulse of zero width");
      if (osc_pd === 1'b1 && osc_pd_last !== 1'b1) begin
        osc_pd_rises++;
        check(osc === 1'b0 || reset_at_rise(),
              $sformatf("osc_pd rises at %0.3f ns with osc %b", $realtime, osc));
      end
      if (osc_pd === 1'b0 && osc_pd_last === 1'b1)
        check(same_time($realtime, pd_fall_time) || same_time($realtime, rst_rise_time),
              $sformatf("osc_pd falls at %0.3f ns, pd fell at %0.3f ns, rst_n rose at %0.3f ns",
                        $realtime, pd_fall_time, rst_rise_time));
    end
    osc_pd_last = osc_pd;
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

  task automatic fall_asleep();
    raise_pd_at(0.3);
    #(SLEEP);
    check(osc_pd === 1'b1 && osc === 1'b0 && clk === 1'b0, "parked before the case");
  endtask

  // --------------------------------------------------------------------------
  // Scenarios
  // --------------------------------------------------------------------------

  task automatic reset_pd_low();
    scenario = "reset_pd_low";
    power_on(1'b0);
    expect_ready("reset release with pd low");
  endtask

  // Releasing reset under pd high must start nothing
  task automatic reset_pd_high();
    int pulses;
    int rises;

    scenario = "reset_pd_high";

    power_on(1'b1);
    pulses = clk_pulses;
    rises  = osc_rises;
    #(first_edge_ns + (STOP_EDGE + 2) * period_ns);
    check(clk_pulses == pulses && osc_rises == rises,
          $sformatf("%0d clk pulses and %0d osc pulses after reset release with pd high",
                    clk_pulses - pulses, osc_rises - rises));
    check(osc_pd === 1'b1 && clk_ok === 1'b0, "parked and not ready after reset release with pd high");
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

  // pd drops while the macro sleeps and rises again. No clk pulse may start
  // while pd is high, and the macro parks again by itself.
  task automatic pd_glitch_asleep(input realtime width);
    int pulses;
    int rises;

    scenario = $sformatf("pd_glitch_asleep %0g", width);

    fall_asleep();
    pulses = clk_pd_high;
    rises  = osc_rises;
    drive_pd(1'b0);
    #(width);
    drive_pd(1'b1);
    #(first_edge_ns + (STOP_EDGE + 2) * period_ns);
    check(clk_pd_high == pulses,
          $sformatf("%0d clk pulses with pd high after a pd glitch of %0.1f ns", clk_pd_high - pulses, width));
    check(osc_pd === 1'b1 && osc === 1'b0 && clk_ok === 1'b0,
          $sformatf("parked again after a pd glitch of %0.1f ns (%0d osc pulses)", width, osc_rises - rises));
    drive_pd(1'b0);
    expect_ready("a pd glitch while asleep");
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
      wait (pd === 1'b0);
      pd_edge_fall  = 0;
    end else begin
      #(half_ns + (index - 1) * period_ns - NEAR + offset);
      drive_pd(1'b0);
    end
    #(SETTLE);

    // pd falling just after the second stop edge has taken it is a sleep
    // of zero length, which the device may or may not show in that step
    if (index >= STOP_EDGE && offset == 0.0 && order == OSC_THEN_PD)
      check(osc_pd_rises - rises <= 1 && osc_pd === 1'b0,
            $sformatf("pd falling at falling edge %0d (order %0d): osc_pd rose %0d times",
                      index, order, osc_pd_rises - rises));
    else
      check(osc_pd_rises - rises == (index >= STOP_EDGE && offset > 0.0),
            $sformatf("pd falling %0.3f ns from falling edge %0d (order %0d): osc_pd rose %0d times",
                      offset, index, order, osc_pd_rises - rises));
    expect_ready("pd falling at a falling edge");
  endtask

  // pd falls at the rising edge between the two stop edges, in its time
  // step when the offset is zero
  task automatic pd_falls_at_rise(input int order, input realtime offset);
    scenario = $sformatf("pd_falls_at_rise %0d %0g", order, offset);

    @(posedge osc);
    #(NEAR);
    drive_pd(1'b1);
    if (offset == 0.0) begin
      pd_edge_level = 1'b0;
      pd_edge_order = order;
      pd_edge_rise  = osc_rises + 1;
      wait (pd === 1'b0);
      pd_edge_rise  = 0;
    end else begin
      #(period_ns - NEAR + offset);
      drive_pd(1'b0);
    end
    expect_ready("pd falling at a rising edge");
  endtask

  // pd rises at a falling edge, in its time step when the offset is zero
  task automatic pd_rises_at_fall(input int order, input realtime offset);
    scenario = $sformatf("pd_rises_at_fall %0d %0g", order, offset);

    @(posedge osc);
    if (offset == 0.0) begin
      pd_edge_level = 1'b1;
      pd_edge_order = order;
      pd_edge_fall  = osc_falls + 1;
      wait (pd === 1'b1);
      pd_edge_fall  = 0;
    end else begin
      #(half_ns + offset);
      drive_pd(1'b1);
    end
    #(SLEEP);
    check(osc_pd === 1'b1 && clk_ok === 1'b0, "parked after pd rising at a falling edge");
    drive_pd(1'b0);
    expect_ready("wake-up after pd rising at a falling edge");
  endtask

  // pd rises again soon after a wake-up, before and after the first edge
  task automatic pd_soon_after_wake(input realtime delay);
    int pulses;

    scenario = $sformatf("pd_soon_after_wake %0g", delay);

    fall_asleep();
    drive_pd(1'b0);
    #(delay);
    pulses = clk_pd_high;
    drive_pd(1'b1);
    #(SLEEP);
    check(clk_pd_high == pulses,
          $sformatf("%0d clk pulses began with pd high after a wake-up of %0.1f ns",
                    clk_pd_high - pulses, delay));
    check(osc_pd === 1'b1 && clk_ok === 1'b0,
          $sformatf("parked again after pd rose %0.1f ns after a wake-up", delay));
    drive_pd(1'b0);
    expect_ready("wake-up after a second request");
  endtask

  // rst_n pulse of a given width at a phase of the period after a rising
  // edge, with the macro running
  task automatic reset_pulse(input realtime width, input real phase, input logic pd_level);
    scenario = $sformatf("reset_pulse %0g ns at %0g, pd %b", width, phase, pd_level);

    @(posedge osc);
    if (pd_level)
      drive_pd(1'b1);
    #(phase * period_ns);
    drive_rst_n(1'b0);
    #(width);
    drive_rst_n(1'b1);
    #(SETTLE);
    check(clk_ok === 1'b0, "clk_ok is low after a reset pulse");
    if (pd_level) begin
      #(SLEEP);
      check(osc_pd === 1'b1 && osc === 1'b0, "parked after a reset pulse with pd high");
      drive_pd(1'b0);
    end
    expect_ready("a reset pulse");
  endtask

  // Long reset asserted asleep or running, released with pd low or high
  task automatic reset_while(input string when, input real phase, input logic pd_level);
    int pulses;
    int rises;

    scenario = $sformatf("reset_while %s %0g %0d", when, phase, pd_level);

    if (when == "asleep") begin
      fall_asleep();
    end else begin
      @(posedge osc);
      #(phase * period_ns);
    end
    drive_rst_n(1'b0);
    #(half_ns + PARK_DELAY + SETTLE);
    check(osc_pd === 1'b1 && osc === 1'b0 && clk === 1'b0, $sformatf("macro parked in a reset %s", when));
    drive_pd(pd_level);
    pulses = clk_pulses;
    #(RESET_HOLD);
    check(clk_pulses == pulses && osc === 1'b0, $sformatf("no clk pulse in a reset %s", when));
    pulses = clk_pulses;
    rises  = osc_rises;
    drive_rst_n(1'b1);
    if (pd_level) begin
      #(first_edge_ns + (STOP_EDGE + 2) * period_ns);
      check(osc_pd === 1'b1 && clk_pulses == pulses && osc_rises == rises,
            $sformatf("%0d clk pulses after a reset %s released with pd high", clk_pulses - pulses, when));
      drive_pd(1'b0);
    end
    expect_ready($sformatf("a reset %s", when));
  endtask

  // --------------------------------------------------------------------------
  // Forced count states
  // --------------------------------------------------------------------------

  // The count is set to a state of choice at one falling edge. The netlist
  // run forces the D pin of each count flop from the high phase before that
  // edge to just after it, so the kit's flop models take the state on their
  // own clock edge. The RTL run deposits the state just after the edge.
  // clk_ok takes that edge from the count's real state in both runs.
  // Icarus evaluates a forced expression only once, so each pin is forced
  // to a constant.
  task automatic set_count(input logic [2:0] state);
    @(posedge osc);
    #(half_ns / 2.0);
`ifdef COUNT_FLOP_0
    if (state[0]) force `COUNT_FLOP_0.D = 1'b1; else force `COUNT_FLOP_0.D = 1'b0;
    if (state[1]) force `COUNT_FLOP_1.D = 1'b1; else force `COUNT_FLOP_1.D = 1'b0;
    if (state[2]) force `COUNT_FLOP_2.D = 1'b1; else force `COUNT_FLOP_2.D = 1'b0;
    @(negedge osc);
    #(SETTLE / 2.0);
    release `COUNT_FLOP_0.D;
    release `COUNT_FLOP_1.D;
    release `COUNT_FLOP_2.D;
`else
    @(negedge osc);
    #(SETTLE / 2.0);
    dut.ready_count = state;
`endif
  endtask

  // From a recount, the state is forced at the second falling edge after a
  // pd pulse that met one falling edge. From the ready state CLK_OK is
  // high. Either way CLK_OK must be high within FORCED_EDGES falling edges
  // and stay high, with at most one fall and one rise on the way.
  task automatic force_count(input logic [2:0] state, input bit ready);
    int    ok_rises;
    int    ok_falls;
    int    high_at;
    string origin;

    origin   = "a recount";
    if (ready)
      origin = "ready";
    scenario = $sformatf("force_count %03b from %s", state, origin);

    if (ready) begin
      check(clk_ok === 1'b1, "clk_ok is high before the count is forced");
    end else begin
      raise_pd_at(0.3);
      @(negedge osc);
      #(half_ns / 2.0);
      drive_pd(1'b0);
      @(negedge osc);
      #(SETTLE);
      check(clk_ok === 1'b0, "clk_ok is low in the recount before the count is forced");
    end

    forcing  = 1'b1;
    ok_rises = clk_ok_rises;
    ok_falls = clk_ok_falls;
    high_at  = 0;
    set_count(state);
    for (int edge_index = 1; edge_index <= FORCED_EDGES; edge_index++) begin
      @(negedge osc);
      #(SETTLE);
      if (clk_ok === 1'b1 && high_at == 0)
        high_at = edge_index;
    end
    forcing = 1'b0;

    check(clk_ok === 1'b1,
          $sformatf("clk_ok is %b %0d falling edges after the count was forced to %03b",
                    clk_ok, FORCED_EDGES, state));
    check(clk_ok_rises - ok_rises <= 1 && clk_ok_falls - ok_falls <= 1,
          $sformatf("clk_ok rose %0d and fell %0d times after the count was forced to %03b",
                    clk_ok_rises - ok_rises, clk_ok_falls - ok_falls, state));
    if (high_at > 0)
      $display("tick_ready_tb: count forced to %03b from %s, clk_ok high at falling edge %0d",
               state, origin, high_at);
    expect_ready($sformatf("the count was forced to %03b", state));
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  localparam int LENGTHS = 9;
  localparam int PHASES  = 4;
  localparam int WIDTHS  = 5;
  real lengths [LENGTHS] = '{0.1, 0.3, 0.4, 0.6, 0.9, 1.1, 1.6, 1.85, 2.1};
  real phases  [PHASES]  = '{0.05, 0.3, 0.55, 0.8};
  real widths  [WIDTHS]  = '{0.1, 0.4, 0.7, 1.2, 3.0};
  real offsets [2]       = '{-NEAR, NEAR};

  initial begin
    bit  timing_given;
    int  last_order;
    real edge_phases [$];

    timing_given = $value$plusargs("period_ns=%f", period_ns);
    timing_given = $value$plusargs("first_edge_ns=%f", first_edge_ns) && timing_given;
    if (!timing_given || period_ns <= 4 * PARK_DELAY || first_edge_ns <= 0.0) begin
      failures++;
      $display("FAIL: +period_ns and +first_edge_ns must both be given and positive");
      finish();
    end
    half_ns = period_ns / 2.0;
    $display("tick_ready_tb: period %0.3f ns, first edge %0.3f ns", period_ns, first_edge_ns);

    // The kit's cell models have no delay, so in the netlist a pd change in
    // the time step of an edge reaches each flop through its own number of
    // gates, and some flops take the old level and some the new. That is a
    // setup or hold miss, which the flow's timing of pd against clk rules
    // out, so the netlist run has pd one NEAR before and after each edge.
    last_order = OSC_THEN_PD;
    if ($test$plusargs("netlist")) begin
      last_order = PD_FIRST - 1;
      $display("tick_ready_tb: netlist run, pd in the time step of an edge is left to the RTL run");
`ifndef COUNT_FLOP_0
      failures++;
      $display("FAIL: a netlist run needs the count flops as COUNT_FLOP_0 to COUNT_FLOP_2");
      finish();
`endif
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

    // pd low glitches while asleep, ending before and after the first edge
    pd_glitch_asleep(1.0);
    pd_glitch_asleep(first_edge_ns / 2.0);
    pd_glitch_asleep(first_edge_ns + 0.3 * period_ns);

    // Short pd pulses
    foreach (lengths[length_index])
      foreach (phases[phase_index])
        short_pd(lengths[length_index], phases[phase_index]);

    // pd at the flops' clock edges
    for (int order = PD_FIRST; order <= last_order; order++) begin
      pd_falls_at_fall(STOP_EDGE, order, 0.0);
      pd_falls_at_fall(1, order, 0.0);
      pd_falls_at_rise(order, 0.0);
      pd_rises_at_fall(order, 0.0);
    end
    foreach (offsets[index]) begin
      pd_falls_at_fall(STOP_EDGE, PD_FIRST, offsets[index]);
      pd_falls_at_fall(1, PD_FIRST, offsets[index]);
      pd_falls_at_rise(PD_FIRST, offsets[index]);
      pd_rises_at_fall(PD_FIRST, offsets[index]);
    end

    // Requests close to a wake-up
    pd_soon_after_wake(first_edge_ns / 2.0);
    pd_soon_after_wake(first_edge_ns + 0.3 * period_ns);

    // Reset pulses of every width at every phase, the rising edge included
    edge_phases = '{0.0, NEAR / period_ns, 0.5 - NEAR / period_ns, 0.5, 1.0 - NEAR / period_ns};
    foreach (phases[index])
      edge_phases.push_back(phases[index]);
    foreach (edge_phases[phase_index]) begin
      reset_pulse(1.0, edge_phases[phase_index], 1'b0);
      foreach (widths[width_index])
        reset_pulse(widths[width_index] * period_ns, edge_phases[phase_index], 1'b0);
    end
    foreach (phases[index])
      reset_pulse(0.3 * period_ns, phases[index], 1'b1);

    // Long reset at any time
    reset_while("in a high phase", 0.25, 1'b0);
    reset_while("in a low phase", 0.75, 1'b0);
    reset_while("in a high phase", 0.25, 1'b1);
    reset_while("asleep", 0.0, 1'b0);
    reset_while("asleep", 0.0, 1'b1);

    // Every count state, from a recount and from the ready state
    for (int state = 0; state < 8; state++) begin
      force_count(state[2:0], 1'b0);
      force_count(state[2:0], 1'b1);
    end

    finish();
  end

  initial begin
    #(TIME_LIMIT);
    failures++;
    $display("FAIL: time limit of %0.0f ns reached", TIME_LIMIT);
    finish();
  end

endmodule
