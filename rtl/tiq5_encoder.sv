// =================================================================================================
// rtl/tiq5_encoder.sv -- 31-level thermometer to Gray code, bubble-tolerant
// =================================================================================================
//
// Stage 1, bubble correction: each thermometer bit is replaced by the majority of itself and its
// two neighbours (t[0] is taken as 1 and t[32] as 0). A single bubble anywhere, flipped either
// way, then moves the code by at most one: inside a run of equal bits the majority removes it;
// next to the 1/0 boundary it can only move the boundary by one place.
// Stage 2, thermometer -> Gray: Gray bit i of a clean thermometer code of level n is 1 where n
// lies in one of the bands [2^i (2j+1) - 2^i .. ] that start at an odd multiple of 2^i; each bit
// is an OR of band tests c[a] & ~c[b], so each Gray bit reads only a few comparators.
// The binary code is derived from the registered Gray bits in tiq5_logic, never from here.
`timescale 1ns / 1ps
module tiq5_encoder (
    input  logic [31:1] t,     // comparator outputs, 1 = input above transition k
    output logic [4:0]  gray   // Gray code of the level
);
  logic [32:0] e;              // t with its two virtual ends
  logic [31:1] c;              // bubble-corrected thermometer code

  assign e = {1'b0, t, 1'b1};

  always_comb begin
    for (int k = 1; k <= 31; k++) begin
      c[k] = (e[k-1] & e[k]) | (e[k] & e[k+1]) | (e[k-1] & e[k+1]);
    end
  end

  // Level n has Gray bit i set where (n + 2^i) / 2^(i+1) is odd, i.e. for n in
  // [2^i, 3*2^i), [5*2^i, 7*2^i), ... : a band starts at c[2^i (4j+1)] and ends before c[2^i (4j+3)].
  assign gray[4] = c[16];
  assign gray[3] = c[8] & ~c[24];
  assign gray[2] = (c[4] & ~c[12]) | (c[20] & ~c[28]);
  assign gray[1] = (c[2] & ~c[6]) | (c[10] & ~c[14]) | (c[18] & ~c[22]) | (c[26] & ~c[30]);
  assign gray[0] = (c[1] & ~c[3]) | (c[5] & ~c[7]) | (c[9] & ~c[11]) | (c[13] & ~c[15])
                 | (c[17] & ~c[19]) | (c[21] & ~c[23]) | (c[25] & ~c[27]) | (c[29] & ~c[31]);
endmodule
