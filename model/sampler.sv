`timescale 1ns / 1ps

// Tracking through the 1 kOhm source, boot_sw, the plate switch and the top short: one pole,
// dv/dt = (vd_src - v) / tau. The track lasts some hundred tau, so the history before the last
// 40 tau (e^-40) is dropped and the node starts there on the source.
module sampler #(
  parameter real TAU_NS = 1.0   // differential tracking time constant
) (
  input  logic smp,     // high: track; falling: the sampling instant
  output real  vd_s     // differential input held on the plates, V
);

  localparam integer STEPS = 40;    // over 40 tau: tau a step

  initial vd_s = 0.0;

  // exact for a source that is linear over each step
  function real track(input real t_end_s);
    real tau, h, t, u0, u1, slope, v, k;
    tau = TAU_NS * 1e-9;
    h   = 40.0 * tau / STEPS;
    k   = $exp(-h / tau);
    t   = t_end_s - 40.0 * tau;
    u0  = src.vd_at(t);
    v   = u0;
    for (int n = 0; n < STEPS; n++) begin
      t     = t + h;
      u1    = src.vd_at(t);
      slope = (u1 - u0) / h;
      v     = u1 - slope * tau + (v - u0 + slope * tau) * k;
      u0    = u1;
    end
    return v;
  endfunction

  always @(negedge smp) vd_s = track($realtime * 1e-9);

endmodule
