// sar_ctrl_cosim: the d_cosim wrapper of sar_ctrl (ngspice XSPICE through Verilator's vlnggen).
//
// vlnggen orders a module's ports as Verilator lists them, not as they are declared, so the
// wrapper has one input vector and one output vector. d_cosim maps the k-th node of its
// bracketed list to bit (msb - k) of the vector, so the instance in spice/sar_seq.spice lists
//   inputs  [clk rstn valid dec settled prime1 prime2]
//   outputs [smp busy clkc b9 .. b0 done d9 .. d0 ovr]
// in the order of the concatenations below. Not synthesised: the flow reads sar_ctrl.sv only.
//
// d_cosim compares each output with an event state that it has never written (cm_event_alloc
// grows it with realloc), so the first rise of an output is lost whenever the heap happens to
// hold ONE there. The two priming inputs, driven by the netlist in its first 3 ns, make every
// output rise and fall once, which writes that state, before the sequencer drives them:
//   prime1 prime2   outputs
//     0      0      all 0 (as d_cosim starts them)
//     1      0      all 1
//     1      1      all 0
//     0      1      sar_ctrl
module sar_ctrl_cosim (
  input  wire [6:0]  din,   // {clk, rstn, valid, dec, settled, prime1, prime2}
  output wire [24:0] dout   // {smp, busy, clkc, b[9:0], done, d[9:0], ovr}
);

  wire        smp, busy, clkc, done, ovr;
  wire [9:0]  b, d;
  wire        prime1 = din[1];
  wire        prime2 = din[0];
  wire [24:0] seq;

  sar_ctrl u_sar_ctrl (
    .clk    (din[6]),
    .rstn   (din[5]),
    .valid  (din[4]),
    .dec    (din[3]),
    .settled(din[2]),
    .smp    (smp),
    .busy   (busy),
    .clkc   (clkc),
    .b      (b),
    .done   (done),
    .d      (d),
    .ovr    (ovr)
  );

  assign seq  = {smp, busy, clkc, b, done, d, ovr};
  assign dout = prime2 ? (prime1 ? 25'b0 : seq) : {25{prime1}};

endmodule
