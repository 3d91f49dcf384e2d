`timescale 1ns / 1ps

// The model's bench: CLK and RSTN as benches/fixture.sp makes them (1 MHz, crossing VDD/2 at
// 0.500625 us rising and 1.000625 us falling, RSTN high from 0.2 us), the source of +ramp_*
// and +sine_* plusargs, +n conversions. One line a period, at the CLK rising edge that ends it:
//   conv <k> t_fall_s <sampling instant> code <d> done <0|1> ovr <0|1> t_conv_ns <CLK rise to DONE>
module tb_model #(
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
  parameter real    T_BUSY_R_NS    = 0.669,
  parameter real    T_BUSY_F_NS    = 1.368,
  parameter real    T_CLKC_R_NS    = 0.471,
  parameter real    T_CLKC_F_NS    = 1.142,
  parameter real    T_B_NS         = 2.884
);

  logic       clk = 1'b0, rstn;
  logic [9:0] d;
  logic       done, ovr;
  integer     n = 16, k = 0, fd;
  string      out = "codes.txt";
  real        t_fall = 0.0, t_rise = 0.0, t_prev = 0.0, t_done = 0.0;

  source src ();

  adc_model #(
    .TAU_TRACK_NS(TAU_TRACK_NS), .CU_F(CU_F), .CB_F(CB_F), .CP_F(CP_F), .CTP_F(CTP_F),
    .MM_CMIM(MM_CMIM), .WC_UM(WC_UM), .MISMATCH(MISMATCH), .SEED(SEED), .KT_J(KT_J),
    .VREF_V(VREF_V), .VCM_V(VCM_V), .T_EN_NS(T_EN_NS), .T_EN_OFF_NS(T_EN_OFF_NS),
    .OFFSET_V(OFFSET_V), .NOISE_V(NOISE_V), .T_FS_NS(T_FS_NS), .T_SPAN_NS(T_SPAN_NS),
    .V_K_V(V_K_V), .TAU_DEC_NS(TAU_DEC_NS), .V_MIN_V(V_MIN_V), .T_RESET_NS(T_RESET_NS), .T_SETTLE_NS(T_SETTLE_NS),
    .T_SETTLE_EN_NS(T_SETTLE_EN_NS), .T_RISE_NS(T_RISE_NS), .T_BUSY_R_NS(T_BUSY_R_NS),
    .T_BUSY_F_NS(T_BUSY_F_NS), .T_CLKC_R_NS(T_CLKC_R_NS), .T_CLKC_F_NS(T_CLKC_F_NS), .T_B_NS(T_B_NS)
  ) dut (.clk, .rstn, .d, .done, .ovr);

  initial begin
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("out=%s", out));
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("tb_model: cannot write %s", out);
      $finish(1);
    end
    // an edge from x, so that the flops see RSTN fall
    #0.001 rstn = 1'b0;
    #199.999 rstn = 1'b1;
    #300.625;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

  always @(posedge done) t_done = $realtime;
  always @(negedge clk) t_fall = $realtime;

  // read just after the edge, where ovr has taken this period's state
  always @(posedge clk) begin
    t_rise = $realtime;
    #0.1;
    if (k > 0) begin
      $fdisplay(fd, "conv %0d t_fall_s %.9e code %0d done %0d ovr %0d t_conv_ns %.3f", k,
                t_fall * 1e-9, d, done, ovr, (done && t_done > t_prev) ? t_done - t_prev : -1.0);
      if (k == n) begin
        $fclose(fd);
        $finish;
      end
    end
    k = k + 1;
    t_prev = t_rise;
  end

endmodule
