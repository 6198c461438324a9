// -----------------------------------------------------------------------------
// model_tb.sv  model figures at 180 GHz for the model bench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

  // normal mode, every stage and the detector on
  logic       pd  = 1'b0;
  logic [5:0] en  = 6'b111111;
  logic       den = 1'b1;
  logic [6:0] sel = 7'b0000000;
  logic       cen = 1'b0;
  wire        inlo, inhi;

  nutgbandamp_model dut (
    .pd   (pd),
    .en   (en),
    .den  (den),
    .sel  (sel),
    .cen  (cen),
    .inlo (inlo),
    .inhi (inhi)
  );

  // The tone lasts as long as in the tone bench, 2.8 ns.
  localparam real TONE_NS = 2.8;

  real quiet_v, rise_v;

  initial begin
    #1;
    #(20.0 * dut.det_tau_ns);
    quiet_v = dut.det_at($realtime);

    dut.tone_dbm = -35.0;
    dut.tone_on  = 1'b1;
    #(TONE_NS);
    rise_v = dut.det_at($realtime) - quiet_v;

    $display("model_parameters_read = %0d", dut.parameters_read);
    $display("model_s21_180_db = %.6e", dut.s21_db);
    $display("model_nf_180_db = %.6e", dut.nf_db);
    $display("model_det_node_mv = %.6e", 1.0e3 * dut.det_node_v);
    $display("model_det_quiet_v = %.6e", quiet_v);
    $display("model_det_rise_mv = %.6e", 1.0e3 * rise_v);
    $finish;
  end

endmodule
