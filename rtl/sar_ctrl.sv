// sar_ctrl: the asynchronous SAR sequencer of partdsar (architecture.md, "Sequencer" and
// "Conversion"). Synthesisable SystemVerilog for sky130_fd_sc_hd.
//
// clk high is track: smp = clk, the one-hot pointer is preset to bit 9 and the result
// register R is cleared, both asynchronously and for as long as clk is high. clk low is
// conversion: every rising edge of valid (the comparator's decision strobe) stores dec in R
// at the pointer's bit and moves the pointer one bit down. After the 10th decision the
// pointer is empty and done rises; clkc then holds the comparator in reset until clk rises.
//
// b drives the DAC: the bits decided so far plus the trial bit. d = ~R is the code
// (DEC = 1 keeps the trial bit and means the input is below the trial level).
//
// No latches and no initial blocks: the state at power-up is defined by the output register
// that comes with the flow, and by the first clk high.
module sar_ctrl (
  input  logic       clk,      // 1 MHz sample clock: high = track
  input  logic       valid,    // comparator decision strobe, clocks the pointer and R
  input  logic       dec,      // comparator decision, final before valid rises
  input  logic       settled,  // settle_dly(busy): falls t_settle after busy falls
  output logic       smp,      // sample control to cdac
  output logic       busy,     // to settle_dly
  output logic       clkc,     // comparator reset (high) / race start (falling)
  output logic [9:0] b,        // DAC plate code
  output logic       done,     // conversion complete
  output logic [9:0] d         // result code
);

  logic [9:0] ptr;  // one-hot pointer: the bit under trial; empty after the 10th decision
  logic [9:0] r;    // result register R: 1 = trial bit kept

  // clk acts as the asynchronous preset/clear of both registers (sky130_fd_sc_hd dfstp for
  // ptr[9], dfrtp for the others); valid is their clock.
  always_ff @(posedge valid or posedge clk) begin
    if (clk) begin
      ptr <= 10'b10_0000_0000;
      r   <= 10'b00_0000_0000;
    end else begin
      ptr <= {1'b0, ptr[9:1]};
      r   <= r | (ptr & {10{dec}});
    end
  end

  assign done = ~|ptr;
  assign b    = r | ptr;
  assign d    = ~r;
  assign smp  = clk;
  assign busy = smp | valid;
  assign clkc = smp | done | settled;

endmodule
