// =================================================================================================
// rtl/tiq5_gray2bin.sv -- 5-bit Gray code to binary
// =================================================================================================
// b4 = g4, b(i) = b(i+1) ^ g(i).
// Used by tiq5_logic on its one capture register, and by the vector bench that decodes static
// comparator states for the transfer analysis, so both give the same code for the same T[31:1].
`timescale 1ns / 1ps
module tiq5_gray2bin (
    input  logic [4:0] gray,
    output logic [4:0] bin
);
  always_comb begin
    bin[4] = gray[4];
    for (int i = 3; i >= 0; i--) bin[i] = bin[i+1] ^ gray[i];
  end
endmodule
