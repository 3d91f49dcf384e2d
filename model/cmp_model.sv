`timescale 1ns / 1ps

module cmp_model #(
  parameter real    OFFSET_V   = 0.0,   // input-referred offset, added to vd
  parameter real    NOISE_V    = 0.0,   // input-referred noise, rms; an estimate from .noise
  parameter integer SEED       = 1,     // noise sequence
  parameter real    T_FS_NS    = 7.4,   // decision delay at a large input
  parameter real    T_SPAN_NS  = 2.4,   // added as the input falls to zero, over V_K_V
  parameter real    V_K_V      = 0.06,  // input scale of the lines' current split
  parameter real    TAU_NS     = 0.3,   // latch resolution: added per e-fold fall below V_MIN_V
  parameter real    V_MIN_V    = 1e-4,  // input below which the latch's resolution shows
  parameter real    T_DEC_NS   = 1.2,   // DEC final this long before VALID rises
  parameter real    T_RESET_NS = 0.8    // clkc rising to valid falling
) (
  input  real  vd,      // input less trial level at the comparator, V
  input  logic clkc,    // high: reset; falling: race start
  output logic dec,     // 1: vd + offset + noise < 0 (keep the trial bit)
  output logic valid    // rises the decision delay after clkc falls
);

  integer state = SEED;
  integer race = 0;        // number of the present race or reset
  integer dec_race = 0, valid_race = 0, reset_race = 0;
  real    v_eff;
  real    noise;
  real    t_race;
  logic   dec_next;

  initial begin
    dec   = 1'b0;
    valid = 1'b0;
  end

  // standard normal by Box-Muller from the seeded generator
  function real gauss();
    real u1, u2;
    u1 = (($random(state) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
    u2 = ($random(state) & 32'h7fff_ffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // decision delay: the first line fires sooner as the input steers more of the tail into
  // it; below V_MIN_V the latch takes logarithmically longer to resolve
  function automatic real delay_ns(input real v);
    real a, t;
    a = (v < 0.0) ? -v : v;
    t = T_FS_NS + T_SPAN_NS * $exp(-a / V_K_V);
    if (a < V_MIN_V) t = t + TAU_NS * $ln(V_MIN_V / a);
    return t;
  endfunction

  // race: a zero effective input never resolves, so valid stays low until clkc rises. Each
  // pending edge carries its race's number (an intra-assignment delay keeps the value it was
  // given), and an edge from a race that clkc has since ended is dropped.
  always @(negedge clkc) begin
    race  = race + 1;
    noise = (NOISE_V > 0.0) ? NOISE_V * gauss() : 0.0;
    v_eff = vd + OFFSET_V + noise;
    if (v_eff != 0.0) begin
      t_race   = delay_ns(v_eff);
      dec_next = (v_eff < 0.0);
      dec_race   <= #(t_race > T_DEC_NS ? t_race - T_DEC_NS : 0.0) race;
      valid_race <= #(t_race) race;
    end
  end

  // reset: the latch clears DEC with VALID
  always @(posedge clkc) begin
    race = race + 1;
    reset_race <= #(T_RESET_NS) race;
  end

  always @(dec_race)   if (dec_race == race) dec = dec_next;
  always @(valid_race) if (valid_race == race) valid = 1'b1;
  always @(reset_race)
    if (reset_race == race) begin
      valid = 1'b0;
      dec   = 1'b0;
    end

endmodule
