// =================================================================================================
// tb/tiq5_logic_gate_tb.sv -- gate-level reset test of the logic
// =================================================================================================
// The synthesised logic with the kit's cell models, in Icarus.
// Prints one line per failed check, then `gate_checks = N` and `gate_failures = N`.
// Unknowns: TRK TRKB CODE DOUT SYNC are checked 1 ns after every CLK edge from the end of the
//   first CLK cycle on (PD high from time 0 with CLK running), through the wake and a second PD.
// Words: after each wake, every frame's serial word (after SYNC, LSB first, read at falling
//   edges) equals CODE and the level applied during that frame's track; SYNC only in cycle 1
//   (the frame's cycle taken from TRK's fall at the start of cycle 6), DOUT low in cycles 6, 7, 0.
// Edges: DOUT and SYNC move only at a rising CLK edge or when PD rises, once at most.
`timescale 1ns / 1ps
module tiq5_logic_gate_tb;
  logic        clk = 1'b0;
  logic        pd  = 1'b1;
  logic [31:1] t;
  wire         trk, trkb, dout, sync;
  wire  [4:0]  code;
  int          checks = 0, failures = 0;

  tiq5_logic dut (.CLK(clk), .PD(pd), .T(t), .TRK(trk), .TRKB(trkb), .CODE(code), .DOUT(dout),
                  .SYNC(sync));

  always #62.5 clk = ~clk;     // 8 MHz, first rising edge at 62.5 ns

  function automatic logic [31:1] therm(input int n);
    logic [31:1] v;
    for (int k = 1; k <= 31; k++) v[k] = (k <= n);
    return v;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 50) $display("FAIL %s", what);
    end
  endtask

  // No unknown output after any CLK edge from the end of the first cycle (125 ns) on.
  always @(clk) begin
    #1;
    if ($realtime > 125.0)
      check((^{trk, trkb, code, dout, sync}) !== 1'bx,
            $sformatf("unknown output at %0.1f ns (PD %b): TRK %b TRKB %b CODE %b DOUT %b SYNC %b",
                      $realtime, pd, trk, trkb, code, dout, sync));
  end

  // The frame's cycle: TRK falls at the rising edge that starts cycle 6.
  int cyc = -1;                // -1: not yet known since the last wake
  always @(posedge clk) begin
    #1;
    if (pd) cyc = -1;
    else if (trk === 1'b0 && cyc == -1) cyc = 6;
    else if (cyc >= 0) cyc = (cyc + 1) % 8;
  end

  // Levels applied frame by frame in cycle 2 (track); expected[k] is the k-th word since wake.
  int levels[6] = '{19, 0, 31, 10, 21, 5};
  int expected[$];
  int rx_bit = -1, rx_words = 0, rx_good = 0;
  logic [4:0] rx_word;
  always @(negedge clk) begin
    if (pd) rx_bit = -1;
    else if (cyc >= 0) begin
      check(sync === (cyc == 1), $sformatf("SYNC %b in cycle %0d", sync, cyc));
      if (cyc == 6 || cyc == 7 || cyc == 0)
        check(dout === 1'b0, $sformatf("DOUT %b in cycle %0d", dout, cyc));
    end else
      check(sync === 1'b0, "SYNC before the first capture since wake");
    if (!pd && sync === 1'b1) rx_bit = 0;
    if (rx_bit >= 0) begin
      rx_word[rx_bit] = dout;
      rx_bit++;
      if (rx_bit == 5) begin
        rx_bit = -1;
        check(rx_word === code, $sformatf("serial word %b != CODE %b", rx_word, code));
        check(rx_words < expected.size() && rx_word == expected[rx_words],
              $sformatf("word %0d since wake: %0d, not %0d", rx_words, rx_word,
                        rx_words < expected.size() ? expected[rx_words] : -1));
        if (rx_word === code && rx_words < expected.size() && rx_word == expected[rx_words])
          rx_good++;
        rx_words++;
      end
    end
  end

  // DOUT and SYNC move only at a rising CLK edge or at PD's rise (they are flip-flop outputs).
  `include "tiq5_flop_outputs.svh"

  // One wake: PD falls between edges; frame f gets levels[f] in its cycle 2 (frame 0 from the
  // start); the words of frames 0..n-1 are due in frames 1..n.
  task automatic wake_and_read(input int n);
    int frames_seen;
    expected.delete();
    rx_words = 0;
    t = therm(levels[0]);
    expected.push_back(levels[0]);
    #40 pd = 1'b0;
    frames_seen = 0;
    while (frames_seen < n) begin
      @(posedge clk);
      #2;
      if (cyc == 2) begin
        frames_seen++;
        if (frames_seen < n) begin
          t = therm(levels[frames_seen]);
          expected.push_back(levels[frames_seen]);
        end
      end
    end
    // the last word is complete after cycle 5 of frame n
    while (cyc != 6) begin
      @(posedge clk);
      #2;
    end
    check(rx_words == n, $sformatf("%0d words after wake, not %0d", rx_words, n));
  endtask

  initial begin
    t = therm(13);
    // PD high from time 0 with CLK running
    repeat (6) @(posedge clk);
    check(trk === 1'b1 && trkb === 1'b0 && dout === 1'b0 && sync === 1'b0 && code === 5'd0,
          $sformatf("power-down outputs: TRK %b TRKB %b CODE %b DOUT %b SYNC %b",
                    trk, trkb, code, dout, sync));
    wake_and_read(6);
    // PD again in the middle of a word (cycle 3), CLK running, then a second wake
    while (cyc != 3) begin
      @(posedge clk);
      #2;
    end
    #20 pd = 1'b1;
    #1 check(trk === 1'b1 && trkb === 1'b0 && dout === 1'b0 && sync === 1'b0 && code === 5'd0,
             "outputs right after PD rose mid-frame");
    repeat (10) @(posedge clk);
    wake_and_read(3);
    $display("gate_words = %0d", rx_good);
    $display("gate_checks = %0d", checks);
    $display("gate_failures = %0d", failures);
    $finish;
  end

  // Bounded: the test takes about 20 frames (20 us).
  initial begin
    #100_000;
    $display("FAIL time-out");
    $display("gate_failures = %0d", failures + 1);
    $finish;
  end
endmodule
