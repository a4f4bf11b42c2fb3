// ==================================================================================================
// tb/tiq5_flop_outputs.svh -- included by the logic's testbenches: DOUT and SYNC are flip-flop
// outputs, so they move only at a rising CLK edge or at PD's rise, once at most a time step.
// Needs clk, pd, dout, sync and the task check(ok, msg) of the including testbench.
// ==================================================================================================
  realtime t_rise = -1.0, t_pd = -1.0, t_dout = -1.0, t_sync = -1.0;
  always @(posedge clk) t_rise = $realtime;
  always @(posedge pd) t_pd = $realtime;
  always @(dout) begin
    check(($realtime == 0 || $realtime == t_rise || $realtime == t_pd) && $realtime != t_dout,
          $sformatf("DOUT moved to %b at %0.1f ns, between CLK edges or twice", dout, $realtime));
    t_dout = $realtime;
  end
  always @(sync) begin
    check(($realtime == 0 || $realtime == t_rise || $realtime == t_pd) && $realtime != t_sync,
          $sformatf("SYNC moved to %b at %0.1f ns, between CLK edges or twice", sync, $realtime));
    t_sync = $realtime;
  end
