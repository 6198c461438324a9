// -----------------------------------------------------------------------------
// nutgbandamp_model.sv  real-number model of the macro
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module nutgbandamp_model (
  input  logic       pd,
  input  logic [5:0] en,
  input  logic       den,
  input  logic [6:0] sel,
  input  logic       cen,
  output logic       inlo,
  output logic       inhi
);

  // test states
  nutgbandamp_teststate test (
    .pd   (pd),
    .en   (en),
    .den  (den),
    .sel  (sel),
    .cen  (cen),
    .inlo (inlo),
    .inhi (inhi)
  );

endmodule
