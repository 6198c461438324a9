// -----------------------------------------------------------------------------
// seq_tb.sv  self-checking bench of the sequencer around the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD_25MHZ = 40.0;
  localparam real PERIOD_1MHZ  = 1000.0;
  localparam int  RUN_LIMIT    = 200;    // TCK cycles a run may take
  localparam logic [6:0] ALL   = 7'h7f;

  logic       tck    = 1'b0;
  logic       trst_n = 1'b0;
  logic       test   = 1'b0;
  logic       pd     = 1'b0;
  logic       inlo, inhi;
  logic [5:0] en;
  logic       den;
  logic [6:0] sel;
  logic       cen;
  logic [6:0] flag;
  logic       done;

  // Every case runs with each corner's comparator figures, the slowest
  // decision (slow_cold) and the fastest (fast_cold) among them.
  string corners [4] = '{"tt", "slow_cold", "slow_hot", "fast_cold"};

  real period_ns = PERIOD_25MHZ;
  int  failures  = 0;
  int  cases     = 0;
  int  protocol  = 0;

  // tester clock
  always #(period_ns / 2.0) tck = ~tck;

  // sequencer and macro
  seq dut (.*);

  nutgbandamp_model dut_model (
    .pd   (pd),
    .en   (en),
    .den  (den),
    .sel  (sel),
    .cen  (cen),
    .inlo (inlo),
    .inhi (inhi)
  );

  // -----------------------------------------------------------------------------
  // protocol monitor
  // -----------------------------------------------------------------------------

  // With CEN high the sense node must see exactly one rail, and the rail must
  // belong to the only block that is on, or the window reads the wrong
  // current. The one exception is the sink check, which selects no rail with
  // every block off.
  wire sink_check = sel === 7'd0 && en === 6'd0 && den === 1'b0;

  always @(negedge tck) begin
    if (trst_n && cen === 1'b1 && !sink_check) begin
      if ($countones(sel) != 1 || $countones(en) + den > 1) begin
        protocol++;
        $display("protocol: sel %b en %b den %b at %0t ns", sel, en, den, $time);
      end else if ($countones(en) + den == 1 && sel !== {den, en}) begin
        protocol++;
        $display("protocol: sel %b reads another block than en %b den %b at %0t ns",
                 sel, en, den, $time);
      end
    end
  end

  // -----------------------------------------------------------------------------
  // helpers
  // -----------------------------------------------------------------------------

  task automatic healthy_macro();
    for (int k = 0; k < 6; k++)
      dut_model.test.ic_ratio[k] = 1.0;
    dut_model.test.dtap_ratio        = 1.0;
    dut_model.test.ladder_ratio      = 1.0;
    dut_model.test.stuck_lo          = 2'b00;
    dut_model.test.stuck_hi          = 2'b00;
    dut_model.test.stuck_lo_decision = 2'b00;
    dut_model.test.stuck_hi_decision = 2'b00;
  endtask

  task automatic reset_sequencer(input real period);
    test      = 1'b0;
    pd        = 1'b0;
    period_ns = period;
    trst_n    = 1'b0;
    #(3 * period);
    trst_n = 1'b1;
    #(3 * period);
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge tck);
  endtask

  task automatic run_to_done();
    test = 1'b1;
    fork
      wait (done === 1'b1);
      wait_cycles(RUN_LIMIT);
    join_any
    disable fork;
    wait_cycles(2);
  endtask

  function automatic bit normal_mode();
    return en === 6'h3f && den === 1'b1 && sel === 7'd0 && cen === 1'b0;
  endfunction

  // A healthy macro must give every flag and DONE, and the flag pattern of a
  // broken one is checked exactly, so a flag latched in the wrong step shows.
  task automatic judge(input string name, input string expected,
                       input logic [6:0] want_flag, input logic want_done);
    bit ok;
    cases++;
    ok = flag === want_flag && done === want_done && normal_mode();
    if (!ok)
      failures++;
    $display("case %-9s %-24s expected %-28s flags %b done %b  %s",
             dut_model.test.corner, name, expected, flag, done, ok ? "ok" : "MISS");
  endtask

  // -----------------------------------------------------------------------------
  // cases
  // -----------------------------------------------------------------------------

  task automatic specified_cases();
    // normal runs
    reset_sequencer(PERIOD_25MHZ);
    run_to_done();
    judge("normal_25mhz", "all flags, DONE", ALL, 1'b1);

    test = 1'b0;
    wait_cycles(20);
    judge("flags_hold_after_test", "all flags, DONE", ALL, 1'b1);

    run_to_done();
    judge("second_run", "all flags, DONE", ALL, 1'b1);

    reset_sequencer(PERIOD_1MHZ);
    run_to_done();
    judge("normal_1mhz", "all flags, DONE", ALL, 1'b1);

    // aborts
    reset_sequencer(PERIOD_25MHZ);
    test = 1'b1;
    wait_cycles(35);
    test = 1'b0;
    wait_cycles(8);
    judge("test_falls_mid_run", "abort, flags cleared", 7'd0, 1'b0);

    reset_sequencer(PERIOD_25MHZ);
    test = 1'b1;
    wait_cycles(55);
    pd = 1'b1;
    wait_cycles(8);
    judge("pd_rises_mid_run", "abort, flags cleared", 7'd0, 1'b0);
    pd = 1'b0;

    reset_sequencer(PERIOD_25MHZ);
    pd = 1'b1;
    run_to_done();
    judge("pd_high_throughout", "abort, flags cleared", 7'd0, 1'b0);
    pd = 1'b0;

    reset_sequencer(PERIOD_25MHZ);
    test = 1'b1;
    wait_cycles(45);
    trst_n = 1'b0;
    #(period_ns / 3.0);
    judge("trst_n_mid_run", "reset, flags cleared", 7'd0, 1'b0);
    trst_n = 1'b1;
    test   = 1'b0;
    wait_cycles(4);
    run_to_done();
    judge("run_after_trst_n", "all flags, DONE", ALL, 1'b1);

    // comparator outputs stuck
    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.stuck_lo = 2'b11;
    run_to_done();
    judge("inlo_stuck_high", "not a clean pass (no flag)", 7'd0, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.stuck_lo = 2'b10;
    run_to_done();
    judge("inlo_stuck_low", "not a clean pass (no flag)", 7'd0, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.stuck_hi = 2'b11;
    run_to_done();
    judge("inhi_stuck_high", "not a clean pass (no flag)", 7'd0, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.stuck_hi = 2'b10;
    run_to_done();
    judge("inhi_stuck_low", "not a clean pass (no flag)", 7'd0, 1'b1);
    healthy_macro();

    // stage, detector and ladder faults
    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.ic_ratio[2] = 0.0;
    run_to_done();
    judge("dead_stage_3", "flag 2 low, DONE", ALL & ~7'b0000100, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_1MHZ);
    dut_model.test.ic_ratio[5] = 0.0;
    run_to_done();
    judge("dead_stage_6_1mhz", "flag 5 low, DONE", ALL & ~7'b0100000, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.ic_ratio[4] = 7.3;
    run_to_done();
    judge("runaway_stage_5", "flag 4 low, DONE", ALL & ~7'b0010000, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.dtap_ratio = 0.0;
    run_to_done();
    judge("dead_detector", "flag 6 low, DONE", ALL & ~7'b1000000, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.ladder_ratio = 0.0;
    run_to_done();
    judge("missing_ladder_current", "not a clean pass (no flag)", 7'd0, 1'b1);
    healthy_macro();
  endtask

  // A comparator whose decision is stuck keeps its output gating, so only a
  // read with CEN high can see it.
  task automatic decision_cases();
    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.stuck_lo_decision = 2'b11;
    run_to_done();
    judge("inlo_decision_high", "not a clean pass (no flag)", 7'd0, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.stuck_hi_decision = 2'b11;
    run_to_done();
    judge("inhi_decision_high", "not a clean pass (no flag)", 7'd0, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.stuck_lo_decision = 2'b10;
    run_to_done();
    judge("inlo_decision_low", "not a clean pass (no flag)", 7'd0, 1'b1);
    healthy_macro();

    reset_sequencer(PERIOD_25MHZ);
    dut_model.test.stuck_hi_decision = 2'b10;
    run_to_done();
    judge("inhi_decision_low", "not a clean pass (no flag)", 7'd0, 1'b1);
    healthy_macro();
  endtask

  initial begin
    foreach (corners[c]) begin
      dut_model.test.use_corner(corners[c]);
      if (dut_model.test.corner != corners[c])
        $fatal(1, "seq_tb: the model kept corner %s for %s", dut_model.test.corner, corners[c]);
      $display("corner %s: V_N %.1f mV, trips %.3f and %.3f of V_N, decision %.1f ns, sink %.1f ns",
               corners[c], dut_model.test.v_n_mv, dut_model.test.lo_ratio,
               dut_model.test.hi_ratio, dut_model.test.t_decide_ns, dut_model.test.t_sink_ns);
      healthy_macro();
      if ($test$plusargs("decision"))
        decision_cases();
      else
        specified_cases();
    end

    // block controls
    cases++;
    if (protocol > 0)
      failures++;
    $display("case %-9s %-24s expected %-28s seen %0d  %s", "all", "one_rail_per_read",
             "no select clash", protocol, protocol == 0 ? "ok" : "MISS");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // bench watchdog
  initial begin
    #5ms;
    $fatal(1, "seq_tb: watchdog expired at %0t ns", $time);
  end

endmodule
