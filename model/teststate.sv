// -----------------------------------------------------------------------------
// teststate.sv  self-test states of the macro, real-number model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module nutgbandamp_teststate (
  input  logic       pd,
  input  logic [5:0] en,
  input  logic       den,
  input  logic [6:0] sel,
  input  logic       cen,
  output logic       inlo,
  output logic       inhi
);

  // ---------------------------------------------------------------------------
  // corner figures
  // ---------------------------------------------------------------------------
  // V_N and the trip points come from the plain runs of the bias bench (bias
  // notes, section 5), stage 1's trip points over V_N with the comparator's
  // offset included. The latest stage decision comes from the self-test deck
  // with the bias loops (bias notes, section 8), the sink's decision at tt and
  // slow_cold from the same deck before the loops and at slow_hot and
  // fast_cold from the wcmp and smux runs (bias notes, section 4). The sink
  // pulls SNS to VSS, so its drop is the supply.

  string corner     = "tt";
  real v_n_mv       = 64.4;   // drop of one rsil unit at 2 mA
  real lo_ratio     = 0.655;  // trip points over V_N
  real hi_ratio     = 1.376;
  real t_decide_ns  = 150.5;  // latest comparator decision after a step begins
  real t_sink_ns    = 40.7;   // INHI fall after the select is released
  real sink_drop_mv = 1200.0;

  // Icarus cannot take a string as a case expression, so the corners are
  // compared in turn.
  task automatic use_corner(input string name);
    //                                            V_N   low    high   decide sink  supply
    if (name == "tt")             set_corner(name, 64.4, 0.655, 1.376, 150.5, 40.7, 1200.0);
    else if (name == "slow_cold") set_corner(name, 61.7, 0.615, 1.295, 273.9, 54.1, 1080.0);
    else if (name == "slow_hot")  set_corner(name, 85.3, 0.625, 1.335, 203.8, 62.1, 1080.0);
    else if (name == "fast_cold") set_corner(name, 48.5, 0.676, 1.415, 115.2, 25.4, 1320.0);
    else $fatal(1, "nutgbandamp_teststate: no figures for corner %s", name);
  endtask

  task automatic set_corner(input string name, input real v_n, input real lo, input real hi,
                            input real decide, input real sink, input real supply);
    corner       = name;
    v_n_mv       = v_n;
    lo_ratio     = lo;
    hi_ratio     = hi;
    t_decide_ns  = decide;
    t_sink_ns    = sink;
    sink_drop_mv = supply;
  endtask

  // ---------------------------------------------------------------------------
  // test states
  // ---------------------------------------------------------------------------

  // knobs a bench can move
  real ic_ratio [0:5] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
  real dtap_ratio     = 1.0;
  real ladder_ratio   = 1.0;
  logic [1:0] stuck_lo = 2'b00;   // 2'b10 stuck low, 2'b11 stuck high
  logic [1:0] stuck_hi = 2'b00;

  // A stuck decision sits ahead of the output gating, so CEN low still
  // forces that output low, unlike a stuck output pin.
  logic [1:0] stuck_lo_decision = 2'b00;
  logic [1:0] stuck_hi_decision = 2'b00;

  real drop_mv [0:6];
  real sense_mv;
  int  selected;
  logic lo_now, hi_now;

  // rail drops
  always @* begin
    for (int k = 0; k < 6; k++)
      drop_mv[k] = (en[k] && !pd) ? v_n_mv * ic_ratio[k] : 0.0;
    drop_mv[6] = (den && !pd) ? v_n_mv * dtap_ratio : 0.0;
  end

  // sense node
  // Two selected rails are shorted through their switches and read near
  // their mean. With none selected and CEN high the sink pulls the node to
  // VSS, and with CEN low it floats.
  always @* begin
    sense_mv = 0.0;
    selected = 0;
    for (int k = 0; k < 7; k++)
      if (sel[k]) begin
        sense_mv += drop_mv[k];
        selected++;
      end
    if (selected > 0)
      sense_mv = sense_mv / selected;
    else
      sense_mv = sink_drop_mv;
  end

  // window comparator
  // The delay is set ahead of the outputs, so the lag below reads the value
  // of the new state.
  real t_late_ns;

  always @* begin
    t_late_ns = (selected == 0) ? t_sink_ns : t_decide_ns;
    if (!cen) begin
      lo_now = 1'b0;
      hi_now = 1'b0;
    end else if (pd) begin
      lo_now = 1'bx;
      hi_now = 1'bx;
    end else begin
      lo_now = sense_mv > lo_ratio * ladder_ratio * v_n_mv;
      hi_now = sense_mv < hi_ratio * ladder_ratio * v_n_mv;
    end
    if (cen && stuck_lo_decision[1])
      lo_now = stuck_lo_decision[0];
    if (cen && stuck_hi_decision[1])
      hi_now = stuck_hi_decision[0];
  end

  // The decision lags a step by the settling of the branch, the rail and the
  // comparator, or of the sink with no rail selected. CEN falling clears the
  // outputs at once, as the NOR does.
  logic lo_late, hi_late;

  always @(lo_now) lo_late <= #(t_late_ns) lo_now;
  always @(hi_now) hi_late <= #(t_late_ns) hi_now;

  assign inlo = stuck_lo[1] ? stuck_lo[0] : (cen & lo_late);
  assign inhi = stuck_hi[1] ? stuck_hi[0] : (cen & hi_late);

endmodule
