`timescale 1ns / 1ps

// the ideal differential source ahead of the 1 kOhm resistors: a ramp plus a sine
module source;

  real ramp_t0_s  = 0.0;   // time at which the ramp passes ramp_v0_v
  real ramp_v0_v  = 0.0;
  real ramp_slope = 0.0;   // V/s
  real sine_amp_v = 0.0;   // peak, differential
  real sine_hz    = 0.0;
  real sine_phase = 0.0;   // rad

  initial begin
    void'($value$plusargs("ramp_t0=%f", ramp_t0_s));
    void'($value$plusargs("ramp_v0=%f", ramp_v0_v));
    void'($value$plusargs("ramp_slope=%f", ramp_slope));
    void'($value$plusargs("sine_amp=%f", sine_amp_v));
    void'($value$plusargs("sine_hz=%f", sine_hz));
    void'($value$plusargs("sine_phase=%f", sine_phase));
  end

  // vd = vinp - vinn at time t (s)
  function real vd_at(input real t);
    return ramp_v0_v + ramp_slope * (t - ramp_t0_s)
           + sine_amp_v * $sin(6.283185307179586 * sine_hz * t + sine_phase);
  endfunction

endmodule
