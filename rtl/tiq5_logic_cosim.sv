// =================================================================================================
// rtl/tiq5_logic_cosim.sv -- tiq5_logic behind vectors for ngspice's d_cosim
// =================================================================================================
// Icarus. The d_cosim instance lists the nodes of each port in port order, MSB first:
//   ctl = {CLK, PD}, t = {T[31], ..., T[1]}, out = {TRK, TRKB, CODE[4], ..., CODE[0], DOUT, SYNC}
// The inputs are two ports, not one: Icarus's d_cosim bridge (ivlng) passes a port of more than
// 32 bits as all zeros (seen with ngspice 45: a 33-bit input vector left the logic in reset).
`timescale 1ns / 1ps
module tiq5_logic_cosim (
    input  wire [1:0]  ctl,
    input  wire [31:1] t,
    output wire [8:0]  out
);
  tiq5_logic u_logic (
      .CLK (ctl[1]),
      .PD  (ctl[0]),
      .T   (t),
      .TRK (out[8]),
      .TRKB(out[7]),
      .CODE(out[6:2]),
      .DOUT(out[1]),
      .SYNC(out[0])
  );
endmodule
