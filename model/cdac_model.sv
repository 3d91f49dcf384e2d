`timescale 1ns / 1ps

// The split-capacitor DAC by charge, one side a pair of nodes: the top node T (MSB array 16, 8,
// 4, 2, 1 Cu and the 1 Cu sampling dummy) and the LSB node L (16, 8, 4, 2, 1 Cu, the
// terminating unit and the 2 Cu swing limiter), joined by the bridge Cb.
//   track:      T and L on VCM; MSB and dummy plates on the side's input; LSB bit 4 on VREF,
//               the other LSB plates on VSS
//   conversion: the charges on T and L frozen at the sampling instant; plate of bit k on VREF
//               where b[k] = 1 on the n side and b[k] = 0 on the p side, else VSS; dummies on VSS
//   C_TT V_T - Cb V_L = Q_T + sum C_k V_k     C_LL V_L - Cb V_T = Q_L + sum C_j V_j
// Each unit is drawn once from the kit's MIM matching: cap_mim_m3_1 in
// libs.tech/combined/continuous/models_capacitors.spice scales its area capacitance by
// 1 + AGAUSS(0, 1) * sw_mm_cmim / sqrt(wc * lc), with sw_mm_cmim in models_global.spice and
// wc = w + sw_cap_mim_dw (parameters_cap_nom.spice); MM_CMIM and WC_UM carry those figures.
module cdac_model #(
  parameter real    CU_F        = 19.845e-15,  // unit capacitor at the corner
  parameter real    CB_F        = 21.91e-15,   // bridge at the corner
  parameter real    CP_F        = 4.5e-15,     // LSB node's parasitic to ground
  parameter real    CTP_F       = 12e-15,      // top node's parasitic to ground
  parameter real    MM_CMIM     = 4.7e-3,      // kit's MIM matching, relative x um
  parameter real    WC_UM       = 3.15,        // unit's effective side, w + dw
  parameter integer MISMATCH    = 0,           // 1: draw every capacitor
  parameter integer SEED        = 1,
  parameter real    KT_J        = 0.0,         // kT of the sampled kT/C noise; 0: none
  parameter real    VREF_V      = 1.5,
  parameter real    VCM_V       = 0.9,
  parameter real    VIN_CM_V    = 0.75,        // input common mode
  parameter real    T_EN_NS     = 3.0,         // smp falling to EN rising
  parameter real    T_EN_OFF_NS = 1.0          // smp rising to EN falling
) (
  input  logic       smp,
  input  logic [9:0] b,
  input  real        vd_s,   // held differential input
  output logic       en,     // plate drivers enabled (to settle_dly)
  output real        vd      // comparator input less trial level: V(TOPN) - V(TOPP)
);

  // capacitors of each side: [k] the plate of bit k, on T for k >= 5, on L below
  real cp[10], cn[10];
  real cdp, cdn;   // sampling dummies
  real csp, csn;   // terminating unit and swing limiter, on VSS
  real cbp, cbn;   // bridges
  real qtp, qlp, qtn, qln;
  real sigma_u, sigma_b;
  integer state = SEED;

  function real gauss();
    real u1, u2;
    u1 = (($random(state) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
    u2 = ($random(state) & 32'h7fff_ffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function real unit_cap();
    return CU_F * (1.0 + MISMATCH * sigma_u * gauss());
  endfunction

  function real units(input integer n);
    real c;
    c = 0.0;
    for (int i = 0; i < n; i++) c = c + unit_cap();
    return c;
  endfunction

  // draw
  initial begin
    sigma_u = MM_CMIM / WC_UM;
    sigma_b = MM_CMIM / (WC_UM * $sqrt(CB_F / CU_F));
    for (int k = 0; k < 10; k++) begin
      cp[k] = units(1 << (k % 5));
      cn[k] = units(1 << (k % 5));
    end
    cdp = unit_cap();
    cdn = unit_cap();
    csp = units(3);
    csn = units(3);
    cbp = CB_F * (1.0 + MISMATCH * sigma_b * gauss());
    cbn = CB_F * (1.0 + MISMATCH * sigma_b * gauss());
    en = 1'b0;
    vd = 0.0;
  end

  function real c_tt(input logic side_n);
    real c;
    c = side_n ? cdn + cbn : cdp + cbp;
    for (int k = 5; k < 10; k++) c = c + (side_n ? cn[k] : cp[k]);
    return c + CTP_F;
  endfunction

  function real c_ll(input logic side_n);
    real c;
    c = side_n ? csn + cbn : csp + cbp;
    for (int k = 0; k < 5; k++) c = c + (side_n ? cn[k] : cp[k]);
    return c + CP_F;
  endfunction

  // sampling instant: charges on T and L with the plates at track, kT/C added
  task sample;
    real vinp, vinn, ct, cl;
    vinp = VIN_CM_V + vd_s / 2.0;
    vinn = VIN_CM_V - vd_s / 2.0;
    qtp = c_tt(0) * VCM_V - cbp * VCM_V - cdp * vinp;
    qtn = c_tt(1) * VCM_V - cbn * VCM_V - cdn * vinn;
    for (int k = 5; k < 10; k++) begin
      qtp = qtp - cp[k] * vinp;
      qtn = qtn - cn[k] * vinn;
    end
    qlp = c_ll(0) * VCM_V - cbp * VCM_V - cp[4] * VREF_V;
    qln = c_ll(1) * VCM_V - cbn * VCM_V - cn[4] * VREF_V;
    if (KT_J > 0.0) begin
      qtp = qtp + $sqrt(KT_J * c_tt(0)) * gauss();
      qtn = qtn + $sqrt(KT_J * c_tt(1)) * gauss();
      qlp = qlp + $sqrt(KT_J * c_ll(0)) * gauss();
      qln = qln + $sqrt(KT_J * c_ll(1)) * gauss();
    end
  endtask

  // top node of one side in conversion
  function real top(input logic side_n);
    real at, al, ctt, cll, cb;
    logic up;
    cb  = side_n ? cbn : cbp;
    ctt = c_tt(side_n);
    cll = c_ll(side_n);
    at  = side_n ? qtn : qtp;
    al  = side_n ? qln : qlp;
    for (int k = 0; k < 10; k++) begin
      up = side_n ? b[k] : ~b[k];
      if (k >= 5) at = at + (side_n ? cn[k] : cp[k]) * (up ? VREF_V : 0.0);
      else        al = al + (side_n ? cn[k] : cp[k]) * (up ? VREF_V : 0.0);
    end
    return (at * cll + cb * al) / (ctt * cll - cb * cb);
  endfunction

  always @(negedge smp) begin
    #0.001 sample();
  end

  // EN: the drivers take the code T_EN after the sampling instant and let go as track starts
  always @(smp) begin
    if (smp) en <= #(T_EN_OFF_NS) 1'b0;
    else     en <= #(T_EN_NS) 1'b1;
  end

  // before EN the plates still hold the input, so both top nodes sit on VCM
  always @(en or b) begin
    if (en) vd = top(1) - top(0);
    else    vd = 0.0;
  end

endmodule
