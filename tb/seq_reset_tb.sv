// -----------------------------------------------------------------------------
// seq_reset_tb.sv  reset test of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real PERIOD = 40.0;

  logic       tck    = 1'bx;
  logic       trst_n = 1'bx;
  logic       test   = 1'bx;
  logic       pd     = 1'bx;
  logic       inlo   = 1'bx;
  logic       inhi   = 1'bx;
  logic [5:0] en;
  logic       den;
  logic [6:0] sel;
  logic       cen;
  logic [6:0] flag;
  logic       done;

  bit clock_on = 1'b0;
  int unknown  = 0;
  int wrong    = 0;
  int checks   = 0;

  seq dut (.*);

  always begin
    #(PERIOD / 2.0);
    if (clock_on)
      tck = (tck === 1'b1) ? 1'b0 : 1'b1;
  end

  // Every output bit must be 0 or 1 and equal its normal-mode value.
  task automatic check_outputs(input string label);
    logic [22:0] seen;
    logic [22:0] want;
    int          unknown_here = 0;
    int          wrong_here   = 0;
    seen = {done, flag, cen, sel, den, en};
    want = {1'b0, 7'd0, 1'b0, 7'd0, 1'b1, 6'h3f};
    checks++;
    for (int k = 0; k < 23; k++) begin
      if (seen[k] !== 1'b0 && seen[k] !== 1'b1)
        unknown_here++;
      else if (seen[k] !== want[k])
        wrong_here++;
    end
    unknown += unknown_here;
    wrong   += wrong_here;
    $display("reset %-30s outputs %b  unknown %0d  wrong %0d",
             label, seen, unknown_here, wrong_here);
  endtask

  initial begin
    // power-up, every input unknown and no clock
    #5;
    trst_n = 1'b0;
    #5;
    check_outputs("power_up_no_clock");

    // clock running, other inputs still unknown
    clock_on = 1'b1;
    #(4 * PERIOD);
    check_outputs("held_clock_running");

    // release into normal mode
    test = 1'b0;
    pd   = 1'b0;
    inlo = 1'b0;
    inhi = 1'b0;
    #(PERIOD / 4.0);
    trst_n = 1'b1;
    #(6 * PERIOD);
    check_outputs("released");

    // reset in the middle of a run, between clock edges
    test = 1'b1;
    inlo = 1'b1;
    inhi = 1'b1;
    #(40 * PERIOD + PERIOD / 3.0);
    if (cen !== 1'b1)
      $fatal(1, "seq_reset_tb: the run had not reached a compare step");
    trst_n = 1'b0;
    #1;
    check_outputs("asserted_mid_run");
    test = 1'bx;
    inlo = 1'bx;
    inhi = 1'bx;
    #(4 * PERIOD);
    check_outputs("held_mid_run_inputs_unknown");
    test = 1'b0;
    inlo = 1'b0;
    inhi = 1'b0;
    trst_n = 1'b1;
    #(6 * PERIOD);
    check_outputs("released_after_run");

    // reset after a finished run
    test = 1'b1;
    inlo = 1'b1;
    inhi = 1'b1;
    #(120 * PERIOD);
    if (done !== 1'b1)
      $fatal(1, "seq_reset_tb: no DONE before the last reset");
    trst_n = 1'b0;
    #1;
    check_outputs("asserted_after_done");
    test   = 1'b0;
    trst_n = 1'b1;
    #(4 * PERIOD);
    check_outputs("released_after_done");

    $display("checks = %0d", checks);
    $display("wrong_outputs = %0d", wrong);
    $display("unknown_outputs = %0d", unknown);
    if (wrong > 0)
      $fatal(1, "seq_reset_tb: %0d output bits left reset at a wrong level", wrong);
    $finish;
  end

endmodule
