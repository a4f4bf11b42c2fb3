// =================================================================================================
// rtl/tiq5_model.sv -- real-number model of tiq5's analog core
// =================================================================================================
// The sample switch, TIQ array, level shifters, regulator and trim ladder, from one corner's
// block simulations; data file written by bench `model`.
// Equations (volts, nanoseconds):
//   rail        VREG = V(TRIM) + dV_load(VH): the regulator and ladder at code TRIM with the array
//               as load (VH 460 mV), and the load's term from VREG over VH at TRIM 16 (linear
//               between the simulated inputs); 0 in power-down
//   threshold   T_k^up(VREG), T_k^dn(VREG): B_k through VREG/2 as VH rises / falls in the array
//               alone, linear in VREG between the simulated rails (bench `model` gives the
//               rising ones for both: the array alone has no hysteresis within its step)
//   comparator  s_k rises when VH >= T_k^up, falls when VH < T_k^dn (hysteresis: the threshold
//               depends on the state); T_k = s_k, as the level shifter passes it to VDD
//   switch      track (TRK = 1): dVH/dt = (VIN - VH) / tau(VIN), tau from the 10 kOhm step;
//               opening: VH += p(VH), the pedestal at the capture; closing: VH -= p(VH)
// Data file (+data=PATH), one keyword a line:
//   nv N / vreg v0..vN-1 / up k T.. / dn k T.. (N each) / rail V0..V31 / nh M / vh h0..hM-1 /
//   load dV0..dVM-1 / ns L / sw level tau_ns end_error pedestal (L lines) / end
`timescale 1ns / 1ps
module tiq5_model #(
    parameter real STEP_NS = 10.0          // update step of the switch and the comparators
) (
    input  real         VIN,               // the input behind the 10 kOhm source (V)
    input  logic        TRK,               // 1: the switch tracks
    input  logic        PD,                // 1: power-down (rail to VSS, every T_k = 0)
    input  logic [4:0]  TRIM,
    output logic [31:1] T
);
  localparam int NV_MAX = 16, NH_MAX = 1024, NS_MAX = 32;

  // block simulations of the corner
  int  nv, nh, ns;
  real vreg_grid [0:NV_MAX-1];
  real t_up [1:31][0:NV_MAX-1];
  real t_dn [1:31][0:NV_MAX-1];
  real vh_grid [0:NH_MAX-1];
  real rail [0:31];
  real load [0:NH_MAX-1];
  real sw_level [0:NS_MAX-1];
  real sw_tau [0:NS_MAX-1];
  real sw_ped [0:NS_MAX-1];

  // state
  real         vh = 0.0;                   // the hold node
  real         vreg = 0.0;
  logic [31:1] s = '0;
  assign T = s;

  // the segment of a table that holds x (its end segments extend the table: linear extrapolation)
  function automatic int seg_vreg(input real x);
    int i;
    i = 0;
    while (i < nv - 2 && x > vreg_grid[i + 1]) i++;
    return i;
  endfunction

  function automatic int seg_vh(input real x);       // the VH grid has equal steps
    int i;
    i = $rtoi((x - vh_grid[0]) / (vh_grid[1] - vh_grid[0]));
    if (i < 0) i = 0;
    if (i > nh - 2) i = nh - 2;
    return i;
  endfunction

  function automatic int seg_sw(input real x);
    int i;
    i = 0;
    while (i < ns - 2 && x > sw_level[i + 1]) i++;
    return i;
  endfunction

  function automatic real lerp(input real x, input real x0, input real x1, input real y0,
                               input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // --- the data file ---
  string path, kw, skip;
  int    fd, r, k, c, isw;
  real   x, e, tau, ped;
  initial begin
    if (!$value$plusargs("data=%s", path)) begin
      $display("error: +data=PATH is needed");
      $finish(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", path);
      $finish(1);
    end
    nv = 0; nh = 0; ns = 0; isw = 0;
    forever begin
      r = $fscanf(fd, "%s", kw);
      if (r != 1) begin
        $display("error: %s ends without 'end'", path);
        $finish(1);
      end
      if (kw == "end") break;
      if (kw == "corner") begin
        for (int j = 0; j < 5; j++) r = $fscanf(fd, "%s", skip);
      end else if (kw == "nv") r = $fscanf(fd, "%d", nv);
      else if (kw == "vreg") for (int j = 0; j < nv; j++) begin
        r = $fscanf(fd, "%f", x);
        vreg_grid[j] = x;
      end else if (kw == "up" || kw == "dn") begin
        r = $fscanf(fd, "%d", k);
        for (int j = 0; j < nv; j++) begin
          r = $fscanf(fd, "%f", x);
          if (kw == "up") t_up[k][j] = x;
          else t_dn[k][j] = x;
        end
      end else if (kw == "nh") r = $fscanf(fd, "%d", nh);
      else if (kw == "vh") for (int j = 0; j < nh; j++) begin
        r = $fscanf(fd, "%f", x);
        vh_grid[j] = x;
      end else if (kw == "rail") for (int j = 0; j < 32; j++) begin
        r = $fscanf(fd, "%f", x);
        rail[j] = x;
      end else if (kw == "load") for (int j = 0; j < nh; j++) begin
        r = $fscanf(fd, "%f", x);
        load[j] = x;
      end else if (kw == "ns") r = $fscanf(fd, "%d", ns);
      else if (kw == "sw") begin
        if (isw >= NS_MAX) begin
          $display("error: %s: more than %0d switch levels", path, NS_MAX);
          $finish(1);
        end
        r = $fscanf(fd, "%f %f %f %f", x, tau, e, ped);
        sw_level[isw] = x;
        sw_tau[isw] = tau;
        sw_ped[isw] = ped;
        isw++;
      end else begin
        $display("error: unknown keyword '%s' in %s", kw, path);
        $finish(1);
      end
      if (r < 1) begin
        $display("error: %s: unreadable values after '%s'", path, kw);
        $finish(1);
      end
    end
    $fclose(fd);
    if (isw != ns || nv < 2 || nh < 2 || ns < 2 || nv > NV_MAX || nh > NH_MAX || ns > NS_MAX) begin
      $display("error: %s: tables of %0d rails, %0d inputs, %0d switch levels", path, nv, nh, ns);
      $finish(1);
    end
  end

  // --- the equations ---
  function automatic real rail_at(input int code, input real x);
    int i;
    i = seg_vh(x);
    return rail[code] + lerp(x, vh_grid[i], vh_grid[i + 1], load[i], load[i + 1]);
  endfunction

  function automatic real tau_at(input real x);
    int i;
    i = seg_sw(x);
    return lerp(x, sw_level[i], sw_level[i + 1], sw_tau[i], sw_tau[i + 1]);
  endfunction

  function automatic real ped_at(input real x);
    int i;
    i = seg_sw(x);
    return lerp(x, sw_level[i], sw_level[i + 1], sw_ped[i], sw_ped[i + 1]);
  endfunction

  // the thresholds at the present rail (computed again when the rail moves by 1 uV or more)
  real th_up [1:31];
  real th_dn [1:31];
  real vreg_th = -1.0;
  task automatic thresholds;
    int i;
    i = seg_vreg(vreg);
    for (int k = 1; k <= 31; k++) begin
      th_up[k] = lerp(vreg, vreg_grid[i], vreg_grid[i + 1], t_up[k][i], t_up[k][i + 1]);
      th_dn[k] = lerp(vreg, vreg_grid[i], vreg_grid[i + 1], t_dn[k][i], t_dn[k][i + 1]);
      if (th_dn[k] > th_up[k]) th_dn[k] = th_up[k];   // no negative hysteresis from the sweeps
    end
    vreg_th = vreg;
  endtask

  // the comparators at the present VH: the rail, then each state-dependent threshold
  task automatic decide;
    if (PD) begin
      vreg = 0.0;
      s = '0;
    end else begin
      vreg = rail_at(TRIM, vh);
      if (vreg - vreg_th > 1e-6 || vreg_th - vreg > 1e-6) thresholds();
      for (int k = 1; k <= 31; k++) s[k] = s[k] ? (vh >= th_dn[k]) : (vh >= th_up[k]);
    end
  endtask

  // switch: first-order tracking, exact over a step with VIN held
  real vh_last = -1.0;
  logic [4:0] trim_last = '1;
  logic pd_last = 1'b1;
  always #(STEP_NS) begin
    if (TRK) vh = VIN + (vh - VIN) * $exp(-STEP_NS / tau_at(VIN));
    if (vh != vh_last || TRIM != trim_last || PD != pd_last) begin
      decide();
      vh_last = vh;
      trim_last = TRIM;
      pd_last = PD;
    end
  end

  always @(negedge TRK) begin
    vh = vh + ped_at(vh);
    decide();
  end

  always @(posedge TRK) vh = vh - ped_at(vh);
endmodule
