// =================================================================================================
// tiq5_logic_replay -- the logic (tiq5_logic, RTL) clocked at 8 MHz on comparator states captured
// from a transistor run of the analog core, one state a frame; prints each frame's CODE and serial
// word, and checks TRK's frame timing against the frame pulse that the analog run used.
// =================================================================================================
// Input (+in=PATH): one line a frame, 31 characters T31..T1 (0/1): the states at that frame's
// capture edge in the analog run. Each is applied when TRK falls (the frame's hold begins), so it
// is what the capture edge at the end of that hold registers.
// Output (stdout): "frame N code C word W" for every frame (W: the serial word read from DOUT,
// LSB first, after SYNC, or "none"); then "trk_errors = N" (frames whose TRK was not high for
// exactly 6 cycles and low for 2) and "frames = N".
`timescale 1ns / 1ps
module tiq5_logic_replay;
  logic        clk = 1'b0, pd = 1'b1;
  logic [31:1] t = '0;
  logic        trk, trkb, dout, sync;
  logic [4:0]  code;
  tiq5_logic u_logic (.CLK(clk), .PD(pd), .T(t), .TRK(trk), .TRKB(trkb), .CODE(code),
                      .DOUT(dout), .SYNC(sync));

  always #62.5 clk = ~clk;

  logic [31:1] states [0:4095];
  int          n_states, trk_errors, high_cycles, low_cycles;
  string       in_path;
  int          fin;

  initial begin
    if (!$value$plusargs("in=%s", in_path)) begin
      $display("error: +in=PATH is needed");
      $finish(1);
    end
    fin = $fopen(in_path, "r");
    if (fin == 0) begin
      $display("error: cannot open %s", in_path);
      $finish(1);
    end
    n_states = 0;
    while (n_states < 4096 && $fscanf(fin, "%b\n", states[n_states]) == 1) n_states++;
    $fclose(fin);
    #300 pd = 1'b0;
  end

  // frame n's state, applied as its hold begins
  int frame = 0;
  always @(negedge trk) begin
    if (!pd) begin
      if (frame < n_states) t = states[frame];
      frame++;
    end
  end

  // TRK timing: counted at falling CLK edges (mid-cycle) between two rising edges of TRK
  always @(negedge clk) begin
    if (!pd && frame > 0) begin
      if (trk) high_cycles++;
      else     low_cycles++;
    end
  end
  always @(posedge trk) begin
    if (!pd && frame > 1) begin               // frame 0's TRK began with the reset state
      if (high_cycles != 6 || low_cycles != 2) trk_errors++;
    end
    high_cycles = 0;
    low_cycles = 0;
  end

  // each word: DOUT in cycles 1-5 of the frame after its capture, the first with SYNC, read at
  // each falling CLK edge; CODE (the same capture) after its last bit
  int captured = 0;
  logic [4:0] w;
  always @(posedge sync) begin
    int this_frame;
    this_frame = captured;
    captured++;
    @(negedge clk);
    w[0] = dout;
    for (int b = 1; b < 5; b++) begin
      @(negedge clk);
      w[b] = dout;
    end
    $display("frame %0d code %0d word %0d", this_frame, code, w);
  end

  initial begin
    wait (n_states > 0 && frame >= n_states + 2);
    repeat (16) @(posedge clk);
    $display("trk_errors = %0d", trk_errors);
    $display("frames = %0d", captured);
    $finish;
  end
endmodule
