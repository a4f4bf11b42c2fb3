// tiq5_logic: the converter's logic on sg13g2_stdcell (VDD domain).
//
// Frame = 8 CLK cycles (1 us at 8 MHz), counted by cnt:
//   cycles 0-5  TRK = 1 (track), cycles 6-7 TRK = 0 (hold);
//   the rising edge that ends cycle 7 registers the five Gray bits of T[31:1] once (gray_q).
//   CODE and the serial word are both derived from gray_q, so they can never disagree, and a
//   comparator that flips at the capture edge changes one Gray bit only (one code step).
//   DOUT carries binary bits 0..4 (LSB first) in cycles 0-4 of the next frame; SYNC is high in
//   cycle 0, only for words captured since the last wake (valid_q).
// Power-down: PD = 1 resets everything asynchronously (TRK = 1, TRKB = 0, DOUT = SYNC = 0,
//   CODE = 0) and stops the clock of every flip-flop but the two of the reset synchronizer:
//   an ICG (sg13g2_lgcp_1) passes CLK only when the synchronizer says run.
// Wake: PD falls; the synchronizer releases the reset on the second CLK edge, and the ICG passes
//   the third. Frame 0 (cycle 0 = the reset state) thus ends, and is captured, on the tenth CLK
//   rising edge after PD falls (1.125-1.25 us at 8 MHz).
`timescale 1ns / 1ps
module tiq5_logic (
    input  logic        CLK,
    input  logic        PD,
    input  logic [31:1] T,
    output logic        TRK,
    output logic        TRKB,
    output logic [4:0]  CODE,
    output logic        DOUT,
    output logic        SYNC
);
  // Reset synchronizer: asynchronous assertion by PD, release synchronous to CLK.
  logic [1:0] rs_q;
  always_ff @(posedge CLK or posedge PD) begin
    if (PD) rs_q <= 2'b00;
    else    rs_q <= {rs_q[0], 1'b1};
  end
  logic run;
  assign run = rs_q[1];

  // Clock gate of the kit: a latch on GATE while CLK is low, ANDed with CLK.
  logic gclk;
  sg13g2_lgcp_1 u_icg (.GCLK(gclk), .CLK(CLK), .GATE(run));

  logic [2:0] cnt_q;           // cycle of the frame
  logic       trk_n_q;         // 1 = hold; reset 0 so that TRK = 1 in power-down
  logic [4:0] gray_q;          // the one capture register
  logic       valid_q;         // a word has been captured since wake

  logic [4:0] gray_d;
  tiq5_encoder u_enc (.t(T), .gray(gray_d));

  logic [2:0] cnt_d;
  assign cnt_d = cnt_q + 3'd1;

  always_ff @(posedge gclk or negedge run) begin
    if (!run) begin
      cnt_q   <= 3'd0;
      trk_n_q <= 1'b0;
      gray_q  <= 5'd0;
      valid_q <= 1'b0;
    end else begin
      cnt_q   <= cnt_d;
      trk_n_q <= cnt_d[2] & cnt_d[1];          // next cycle is 6 or 7: hold
      if (cnt_q == 3'd7) begin
        gray_q  <= gray_d;
        valid_q <= 1'b1;
      end
    end
  end

  assign TRK  = ~trk_n_q;
  assign TRKB = trk_n_q;

  // Gray -> binary from the register.
  logic [4:0] bin;
  tiq5_gray2bin u_g2b (.gray(gray_q), .bin(bin));
  assign CODE = bin;

  // Serial output: bit cnt of the registered word in cycles 0-4 (LSB first).
  assign DOUT = valid_q & (cnt_q <= 3'd4) & bin[cnt_q];
  assign SYNC = valid_q & (cnt_q == 3'd0);
endmodule
