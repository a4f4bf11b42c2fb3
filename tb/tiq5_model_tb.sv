// =================================================================================================
// tb/tiq5_model_tb.sv -- the real-number model with the product's logic
// =================================================================================================
// The model of the analog core (rtl/tiq5_model.sv) with the logic (rtl/tiq5_logic.sv) at 8 MHz:
// conversions at a held input, the static sweep, the long ramp.
// +data=PATH (the model's data file), +trim=N, +mode=convert|static|ramp:
//   convert  +vin=MV +frames=N: "frame N vin MV code C" for each capture after wake
//   static   +lo=MV +hi=MV +rate=MV_PER_US: the switch held in track (TRK = 1 into the model), the
//            input up from lo to hi and back; "rise k VH_MV" / "fall k VH_MV" at each flip of T_k
//   ramp     +lo=MV +hi=MV +per_lsb=N: the input rises 6.25/N mV a conversion, continuously;
//            "conv N vin MV code C": the input as the switch opens, and the logic's CODE[4:0]
// CODE is read on the second CLK edge after TRK falls (the capture edge), never DOUT or SYNC.
// Ends with "done".
`timescale 1ns / 1ps
module tiq5_model_tb;
  localparam real LSB_MV = 6.25;
  localparam real STEP_NS = 10.0;

  logic        clk = 1'b0, pd = 1'b1;
  logic [4:0]  trim;
  logic [31:1] t;
  logic        trk, trkb, dout, sync, trk_model;
  logic [4:0]  code;
  real         vin = 0.3;
  bit          held = 1'b0;        // static mode: the switch held in track

  tiq5_logic u_logic (.CLK(clk), .PD(pd), .T(t), .TRK(trk), .TRKB(trkb), .CODE(code),
                      .DOUT(dout), .SYNC(sync));
  assign trk_model = held ? 1'b1 : trk;
  tiq5_model #(.STEP_NS(STEP_NS)) u_model (.VIN(vin), .TRK(trk_model), .PD(pd), .TRIM(trim),
                                           .T(t));

  always #62.5 clk = ~clk;

  string mode;
  int    n, trim_i, frames, per_lsb;
  real   vin_mv, lo, hi, rate, vin_s;

  // the capture: the second rising CLK edge after TRK falls; the input taken as TRK falls
  task automatic capture(output int c, output real v);
    @(negedge trk);
    v = vin * 1e3;
    @(posedge clk);
    @(posedge clk);
    #1 c = code;
  endtask

  // static mode: each flip of a comparator, with the VH it flipped at
  genvar gk;
  generate
    for (gk = 1; gk <= 31; gk++) begin : g_flip
      always @(t[gk]) if (held && !pd)
        $display("%s %0d %.5f", t[gk] ? "rise" : "fall", gk, u_model.vh * 1e3);
    end
  endgenerate

  initial begin
    int c;
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("trim=%d", trim_i)) begin
      $display("error: +mode and +trim are needed");
      $finish(1);
    end
    trim = trim_i[4:0];
    if (mode == "convert") begin
        if (!$value$plusargs("vin=%f", vin_mv) || !$value$plusargs("frames=%d", frames)) begin
          $display("error: convert needs +vin and +frames");
          $finish(1);
        end
        vin = vin_mv * 1e-3;
        #300 pd = 1'b0;
        for (n = 0; n < frames; n++) begin
          capture(c, vin_s);
          $display("frame %0d vin %.5f code %0d", n, vin_s, c);
        end
    end else if (mode == "static") begin
        if (!$value$plusargs("lo=%f", lo) || !$value$plusargs("hi=%f", hi)
            || !$value$plusargs("rate=%f", rate)) begin
          $display("error: static needs +lo, +hi and +rate");
          $finish(1);
        end
        held = 1'b1;
        vin = lo * 1e-3;
        #300 pd = 1'b0;
        #2000;
        while (vin * 1e3 < hi) #(STEP_NS) vin = vin + rate * STEP_NS * 1e-6;
        #2000;
        while (vin * 1e3 > lo) #(STEP_NS) vin = vin - rate * STEP_NS * 1e-6;
        #2000;
    end else if (mode == "ramp") begin
        if (!$value$plusargs("lo=%f", lo) || !$value$plusargs("hi=%f", hi)
            || !$value$plusargs("per_lsb=%d", per_lsb)) begin
          $display("error: ramp needs +lo, +hi and +per_lsb");
          $finish(1);
        end
        vin = lo * 1e-3;
        #300 pd = 1'b0;
        repeat (3) capture(c, vin_s);        // wake and settle at the bottom
        fork
          // the input: LSB / per_lsb a conversion (1 us), updated every model step
          while (vin * 1e3 < hi) #(STEP_NS) vin = vin + LSB_MV / per_lsb * STEP_NS * 1e-6;
          begin
            n = 0;
            while (vin * 1e3 < hi) begin
              capture(c, vin_s);
              $display("conv %0d vin %.5f code %0d", n, vin_s, c);
              n++;
            end
          end
        join
    end else begin
        $display("error: unknown mode %s", mode);
        $finish(1);
    end
    $display("done");
    $finish;
  end
endmodule
