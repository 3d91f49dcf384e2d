`timescale 1ns / 1ps

// partdsar as a real-number model: the sampling path, the DAC by charge, the comparator,
// settle_dly and the sequencer's own RTL (rtl/sar_ctrl.sv)
module adc_model #(
  parameter real    TAU_TRACK_NS   = 1.0,
  parameter real    CU_F           = 19.845e-15,
  parameter real    CB_F           = 21.91e-15,
  parameter real    CP_F           = 4.5e-15,
  parameter real    CTP_F          = 12e-15,
  parameter real    MM_CMIM        = 4.7e-3,
  parameter real    WC_UM          = 3.15,
  parameter integer MISMATCH       = 0,
  parameter integer SEED           = 1,
  parameter real    KT_J           = 0.0,
  parameter real    VREF_V         = 1.5,
  parameter real    VCM_V          = 0.9,
  parameter real    T_EN_NS        = 3.0,
  parameter real    T_EN_OFF_NS    = 1.0,
  parameter real    OFFSET_V       = 0.0,
  parameter real    NOISE_V        = 0.0,
  parameter real    T_FS_NS        = 7.4,
  parameter real    T_SPAN_NS      = 2.4,
  parameter real    V_K_V          = 0.06,
  parameter real    TAU_DEC_NS     = 0.3,
  parameter real    V_MIN_V        = 1e-4,
  parameter real    T_RESET_NS     = 0.8,
  parameter real    T_SETTLE_NS    = 13.0,
  parameter real    T_SETTLE_EN_NS = 13.0,
  parameter real    T_RISE_NS      = 0.5,
  // the sequencer's paths to its output cells, as spice/sar_seq.spice delays them
  parameter real    T_BUSY_R_NS    = 0.669,
  parameter real    T_BUSY_F_NS    = 1.368,
  parameter real    T_CLKC_R_NS    = 0.471,
  parameter real    T_CLKC_F_NS    = 1.142,
  parameter real    T_B_NS         = 2.884
) (
  input  logic       clk,
  input  logic       rstn,
  output logic [9:0] d,
  output logic       done,
  output logic       ovr
);

  logic       smp, busy, clkc, valid, dec, settled, en;
  logic       smp_l, busy_l, clkc_l;
  logic [9:0] b, b_l;
  real        vd_s, vd;

  sar_ctrl seq (
    .clk, .rstn, .valid, .dec, .settled,
    .smp, .busy, .clkc, .b, .done, .d, .ovr
  );

  // the sequencer's output delays; smp is clk through its output cell alone
  assign smp_l = smp;
  assign #(T_BUSY_R_NS, T_BUSY_F_NS) busy_l = busy;
  assign #(T_CLKC_R_NS, T_CLKC_F_NS) clkc_l = clkc;
  assign #(T_B_NS) b_l = b;

  sampler #(.TAU_NS(TAU_TRACK_NS)) track (.smp(smp_l), .vd_s);

  cdac_model #(
    .CU_F(CU_F), .CB_F(CB_F), .CP_F(CP_F), .CTP_F(CTP_F), .MM_CMIM(MM_CMIM), .WC_UM(WC_UM),
    .MISMATCH(MISMATCH), .SEED(SEED), .KT_J(KT_J), .VREF_V(VREF_V), .VCM_V(VCM_V),
    .T_EN_NS(T_EN_NS), .T_EN_OFF_NS(T_EN_OFF_NS)
  ) dac (.smp(smp_l), .b(b_l), .vd_s, .en, .vd);

  cmp_model #(
    .OFFSET_V(OFFSET_V), .NOISE_V(NOISE_V), .SEED(SEED + 1000), .T_FS_NS(T_FS_NS),
    .T_SPAN_NS(T_SPAN_NS), .V_K_V(V_K_V), .TAU_NS(TAU_DEC_NS), .V_MIN_V(V_MIN_V),
    .T_RESET_NS(T_RESET_NS)
  ) cmp (.vd, .clkc(clkc_l), .dec, .valid);

  settle_model #(
    .T_SETTLE_NS(T_SETTLE_NS), .T_SETTLE_EN_NS(T_SETTLE_EN_NS), .T_RISE_NS(T_RISE_NS)
  ) dly (.busy(busy_l), .en, .settled);

endmodule
