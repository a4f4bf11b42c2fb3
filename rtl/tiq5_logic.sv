// =================================================================================================
// rtl/tiq5_logic.sv -- the converter's logic on sg13g2_stdcell (VDD domain)
// =================================================================================================
//
// Frame = 8 CLK cycles (1 us at 8 MHz), counted by cnt:
//   cycles 0-5  TRK = 1 (track), cycles 6-7 TRK = 0 (hold);
//   the rising edge that ends cycle 7 registers the five Gray bits of T[31:1] once (gray_q).
//   CODE and the serial word are both derived from gray_q, so they can never disagree, and a
//   comparator that flips at the capture edge changes one Gray bit only (one code step).
// Serial word: the rising edge that ends cycle 0 loads the binary of gray_q into a 5-bit
//   parallel-in, serial-out register (sh_q) that shifts towards bit 0 at every later edge;
//   DOUT is its last flip-flop, so DOUT carries bits 0..4 (LSB first) in cycles 1-5 of the
//   frame after the capture and 0 in cycles 6, 7 and 0. SYNC is a flip-flop too, high in
//   cycle 1, only for words captured since the last wake (valid_q).
// Power-down: PD = 1 resets everything asynchronously (TRK = 1, TRKB = 0, DOUT = SYNC = 0,
//   CODE = 0) and stops the clock of every flip-flop but the two of the reset synchronizer:
//   an ICG (sg13g2_lgcp_1) passes CLK only when the synchronizer says run.
// Wake: PD falls; the synchronizer releases the reset on the second CLK edge, and the ICG passes
//   the third. Frame 0 (cycle 0 = the reset state) thus ends, and is captured, on the tenth CLK
//   rising edge after PD falls (1.125-1.25 us at 8 MHz); its word is sent in frame 1.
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
  logic [4:0] sh_q;            // serial register; DOUT = sh_q[0]
  logic       sync_q;          // SYNC: bit 0 of a word captured since wake is on DOUT

  logic [4:0] gray_d;
  tiq5_encoder u_enc (.t(T), .gray(gray_d));

  // Gray -> binary from the capture register.
  logic [4:0] bin;
  tiq5_gray2bin u_g2b (.gray(gray_q), .bin(bin));

  logic [2:0] cnt_d;
  assign cnt_d = cnt_q + 3'd1;

  always_ff @(posedge gclk or negedge run) begin
    if (!run) begin
      cnt_q   <= 3'd0;
      trk_n_q <= 1'b0;
      gray_q  <= 5'd0;
      valid_q <= 1'b0;
      sh_q    <= 5'd0;
      sync_q  <= 1'b0;
    end else begin
      cnt_q   <= cnt_d;
      trk_n_q <= cnt_d[2] & cnt_d[1];          // next cycle is 6 or 7: hold
      if (cnt_q == 3'd7) begin
        gray_q  <= gray_d;
        valid_q <= 1'b1;
      end
      // load at the end of cycle 0, then shift out LSB first
      if (cnt_q == 3'd0) sh_q <= bin;
      else               sh_q <= {1'b0, sh_q[4:1]};
      sync_q  <= valid_q & (cnt_q == 3'd0);
    end
  end

  assign TRK  = ~trk_n_q;
  assign TRKB = trk_n_q;
  assign CODE = bin;
  assign DOUT = sh_q[0];
  assign SYNC = sync_q;
endmodule
