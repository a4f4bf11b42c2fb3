// tiq5_logic_cosim: tiq5_logic behind one input vector and one output vector, for ngspice's
// d_cosim (Icarus). The d_cosim instance lists the nodes of each vector MSB first:
//   in  = {CLK, PD, T[31], ..., T[1]}
//   out = {TRK, TRKB, CODE[4], ..., CODE[0], DOUT, SYNC}
`timescale 1ns / 1ps
module tiq5_logic_cosim (
    input  logic [32:0] in,
    output logic [8:0]  out
);
  tiq5_logic u_logic (
      .CLK (in[32]),
      .PD  (in[31]),
      .T   (in[30:0]),
      .TRK (out[8]),
      .TRKB(out[7]),
      .CODE(out[6:2]),
      .DOUT(out[1]),
      .SYNC(out[0])
  );
endmodule
