// =================================================================================================
// tb/tiq5_logic_tb.sv -- testbench of tiq5_logic
// =================================================================================================
// Icarus, -g2012. Prints one line per failed check and, at the end, `checks = N` and
// `failures = N`. Cases:
//   1. every clean thermometer level 0..31 through a whole frame: CODE and the serial word;
//   2. every single bubble (each level, each of the 31 bits flipped): the code moves by <= 1;
//   3. TRK/TRKB over the frame: track in cycles 0-5, hold in 6-7, complementary;
//   4. PD raised mid-frame with CLK running: outputs reset at once and stay reset; after wake
//      no SYNC before the first word captured since wake, which carries the new input;
//   5. the first capture after wake is the tenth CLK rising edge after PD falls, its SYNC the
//      eleventh;
//   6. at every falling CLK edge: SYNC high in cycle 1 alone (words captured since wake), DOUT
//      low in cycles 6, 7 and 0 (the word is in cycles 1-5);
//   7. DOUT and SYNC change only at a rising CLK edge or when PD rises, once at most.
`timescale 1ns / 1ps
module tiq5_logic_tb;
  logic        clk = 1'b0;
  logic        pd  = 1'b1;
  logic [31:1] t   = '0;
  logic        trk, trkb, dout, sync;
  logic [4:0]  code;
  int          checks = 0, failures = 0;

  tiq5_logic dut (.CLK(clk), .PD(pd), .T(t), .TRK(trk), .TRKB(trkb), .CODE(code), .DOUT(dout),
                  .SYNC(sync));

  always #62.5 clk = ~clk;     // 8 MHz

  function automatic logic [31:1] therm(input int n);
    logic [31:1] v;
    for (int k = 1; k <= 31; k++) v[k] = (k <= n);
    return v;
  endfunction

  // Waits for the rising edge that starts cycle c of a frame, and 1 ns more.
  task automatic enter_cycle(input int c);
    do begin
      @(posedge clk);
      #1;
    end while (dut.cnt_q != c[2:0]);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // Serial receiver: samples DOUT and SYNC on the falling edge; a word starts at SYNC.
  int          rx_bit = -1;
  logic [4:0]  rx_word;
  int          rx_words = 0;
  logic [4:0]  rx_last;
  always @(negedge clk) begin
    if (pd) rx_bit = -1;       // a word cut by power-down is dropped, as the reader does
    if (sync) begin
      rx_bit = 0;
    end
    if (rx_bit >= 0) begin
      rx_word[rx_bit] = dout;
      rx_bit++;
      if (rx_bit == 5) begin
        rx_last  = rx_word;
        rx_words++;
        rx_bit   = -1;
        // the serial word equals the parallel code of the same conversion
        check(rx_word == code, $sformatf("serial word %0d != CODE %0d", rx_word, code));
      end
    end
  end

  // Rising edges counted since PD fell, and the edge of the first capture.
  int edges_since_wake = 0;
  int first_capture_edge = -1;
  int first_sync_edge = -1;
  always @(posedge clk) begin
    if (!pd) edges_since_wake++;
    #1;
    if (!pd && first_capture_edge < 0 && dut.valid_q) first_capture_edge = edges_since_wake;
    if (!pd && first_sync_edge < 0 && sync) first_sync_edge = edges_since_wake;
  end

  // Case 6: the word's place in the frame, at every falling edge out of power-down.
  always @(negedge clk) begin
    if (!pd) begin
      check(sync === (dut.valid_q && dut.cnt_q == 3'd1),
            $sformatf("SYNC %b in cycle %0d (valid %b)", sync, dut.cnt_q, dut.valid_q));
      if (dut.cnt_q >= 3'd6 || dut.cnt_q == 3'd0)
        check(dout === 1'b0, $sformatf("DOUT %b in cycle %0d", dout, dut.cnt_q));
    end
  end

  // Case 7: DOUT and SYNC are flip-flop outputs: they move at a rising CLK edge (or at PD's
  // asynchronous reset), once at most a time step.
  `include "tiq5_flop_outputs.svh"

  initial begin
    // ---- Power-down with CLK running: outputs reset.
    repeat (5) @(posedge clk);
    #10;
    check(trk === 1'b1 && trkb === 1'b0 && dout === 1'b0 && sync === 1'b0 && code === 5'd0,
          "outputs in power-down");

    // ---- Wake at a time unrelated to CLK; frame 0 input = level 7.
    t = therm(7);
    #20 pd = 1'b0;
    // case 5: first capture on the tenth rising edge after PD falls
    wait (first_capture_edge >= 0);
    check(first_capture_edge == 10, $sformatf("first capture on edge %0d, not 10",
                                              first_capture_edge));
    check(code == 5'd7, $sformatf("first word after wake: CODE %0d, not 7", code));
    wait (first_sync_edge >= 0);
    check(first_sync_edge == 11, $sformatf("first SYNC on edge %0d, not 11", first_sync_edge));
    enter_cycle(6);
    check(rx_words == 1 && rx_last == 5'd7,
          $sformatf("first serial word after wake: %0d words, last %0d", rx_words, rx_last));

    // ---- Case 3: TRK over two frames, cycle by cycle (cycle = cnt during that cycle).
    repeat (16) begin
      @(negedge clk);
      check(trk == (dut.cnt_q <= 3'd5), $sformatf("TRK %b in cycle %0d", trk, dut.cnt_q));
      check(trkb == ~trk, "TRKB is not the complement of TRK");
    end

    // ---- Case 1: every clean level through a whole frame.
    for (int n = 0; n <= 31; n++) begin
      // change T during track (cycle 1), as the analog array would
      enter_cycle(1);
      t = therm(n);
      enter_cycle(0);   // the capture edge has passed
      check(code == n[4:0], $sformatf("level %0d: CODE %0d", n, code));
      // the serial word of this capture arrives in cycles 1-5
      enter_cycle(6);
      check(rx_last == n[4:0], $sformatf("level %0d: serial word %0d", n, rx_last));
    end

    // ---- Case 2: every single bubble, on the encoder and the Gray-to-binary path.
    for (int n = 0; n <= 31; n++) begin
      for (int j = 1; j <= 31; j++) begin
        logic [31:1] v;
        int          got;
        v = therm(n);
        v[j] = ~v[j];
        enter_cycle(1);
        t = v;
        enter_cycle(0);
        got = code;
        check((got - n <= 1) && (n - got <= 1),
              $sformatf("level %0d, bit %0d flipped: CODE %0d", n, j, got));
      end
    end

    // ---- Case 4: PD raised mid-frame (cycle 3), CLK running.
    t = therm(20);
    enter_cycle(3);
    #30 pd = 1'b1;
    #1;
    check(trk === 1'b1 && trkb === 1'b0 && dout === 1'b0 && sync === 1'b0 && code === 5'd0,
          "outputs right after PD rose mid-frame");
    begin : pd_case
      int words_before;
      bit quiet;
      quiet = 1'b1;
      words_before = rx_words;
      repeat (40) begin
        @(negedge clk);
        if (!(trk === 1'b1 && dout === 1'b0 && sync === 1'b0 && code === 5'd0)) quiet = 1'b0;
      end
      check(quiet, "outputs moved in power-down with CLK running");
      check(rx_words == words_before, "a word was flagged in power-down");
      // wake with a new input: no SYNC before the first capture since wake
      t = therm(25);
      #40 pd = 1'b0;
      first_capture_edge = -1;
      first_sync_edge = -1;
      edges_since_wake = 0;
      while (!dut.valid_q) begin
        @(negedge clk);
        check(!sync || dut.valid_q, "SYNC before the first capture since wake");
      end
      enter_cycle(6);
      check(rx_words == words_before + 1 && rx_last == 5'd25,
            $sformatf("second wake: %0d words, the last %0d, not one word 25",
                      rx_words - words_before, rx_last));
      check(first_capture_edge == 10 && first_sync_edge == 11,
            $sformatf("second wake: capture on edge %0d, SYNC on edge %0d, not 10 and 11",
                      first_capture_edge, first_sync_edge));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bounded by count: the whole bench takes about 1,100 frames.
  initial begin
    #2_000_000;
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
