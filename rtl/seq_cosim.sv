// -----------------------------------------------------------------------------
// seq_cosim.sv  sequencer with vector ports for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes one input vector and one output vector.
module seq_cosim (
  input  logic [5:0]  din,
  output logic [22:0] dout
);

  seq u_seq (
    .tck    (din[0]),
    .trst_n (din[1]),
    .test   (din[2]),
    .pd     (din[3]),
    .inlo   (din[4]),
    .inhi   (din[5]),
    .en     (dout[5:0]),
    .den    (dout[6]),
    .sel    (dout[13:7]),
    .cen    (dout[14]),
    .flag   (dout[21:15]),
    .done   (dout[22])
  );

endmodule
