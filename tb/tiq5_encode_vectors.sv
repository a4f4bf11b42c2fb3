// =================================================================================================
// tb/tiq5_encode_vectors.sv -- static comparator states through the logic's encoder
// =================================================================================================
// Decodes static comparator states with the logic's own encoder: tiq5_encoder (bubble
// correction, thermometer -> Gray) and tiq5_gray2bin, the very modules tiq5_logic registers and
// converts. Used by the transfer analysis (tiq5/encoder.py) so that transitions, DNL and missing
// codes are those of the codes the converter would give, not of a count of ones.
// Input file (+in=PATH): one line per state, 31 characters T31..T1, each 0 or 1.
// Output (+out=PATH): one line per state, the binary code 0..31 in decimal.
`timescale 1ns / 1ps
module tiq5_encode_vectors;
  logic [31:1] t;
  logic [4:0]  gray, bin;
  tiq5_encoder  u_enc (.t(t), .gray(gray));
  tiq5_gray2bin u_g2b (.gray(gray), .bin(bin));

  string in_path, out_path;
  int    fin, fout, n;
  initial begin
    if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("error: +in=PATH and +out=PATH are needed");
      $finish(1);
    end
    fin  = $fopen(in_path, "r");
    fout = $fopen(out_path, "w");
    if (fin == 0 || fout == 0) begin
      $display("error: cannot open %s or %s", in_path, out_path);
      $finish(1);
    end
    while ($fscanf(fin, "%b\n", t) == 1) begin
      #1;
      $fdisplay(fout, "%0d", bin);
      n++;
    end
    $fclose(fout);
    $display("decoded = %0d", n);
    $finish;
  end
endmodule
