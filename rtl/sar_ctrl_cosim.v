// sar_ctrl_cosim: the d_cosim wrapper of sar_ctrl (ngspice XSPICE through Verilator's vlnggen).
//
// vlnggen orders a module's ports as Verilator lists them, not as they are declared, so the
// wrapper has one input vector and one output vector. d_cosim maps the k-th node of its
// bracketed list to bit (msb - k) of the vector, so the instance in spice/partdsar.spice lists
//   inputs  [clk rstn valid dec settled]
//   outputs [smp busy clkc b9 .. b0 done d9 .. d0 ovr]
// in the order of the concatenations below. Not synthesised: the flow reads sar_ctrl.sv only.
module sar_ctrl_cosim (
  input  wire [4:0]  din,   // {clk, rstn, valid, dec, settled}
  output wire [24:0] dout   // {smp, busy, clkc, b[9:0], done, d[9:0], ovr}
);

  wire       smp, busy, clkc, done, ovr;
  wire [9:0] b, d;

  sar_ctrl u_sar_ctrl (
    .clk    (din[4]),
    .rstn   (din[3]),
    .valid  (din[2]),
    .dec    (din[1]),
    .settled(din[0]),
    .smp    (smp),
    .busy   (busy),
    .clkc   (clkc),
    .b      (b),
    .done   (done),
    .d      (d),
    .ovr    (ovr)
  );

  assign dout = {smp, busy, clkc, b, done, d, ovr};

endmodule
