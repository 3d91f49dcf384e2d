// sar_ctrl: the asynchronous SAR sequencer of partdsar. Synthesisable SystemVerilog for
// sky130_fd_sc_hd.
//
// clk high is track: smp = clk, the one-hot pointer is preset to bit 9 and the result
// register R is cleared, both asynchronously and for as long as clk is high. clk low is
// conversion: every rising edge of valid (the comparator's decision strobe) stores dec in R
// at the pointer's bit and moves the pointer one bit down. After the 10th decision the
// pointer is empty and clkc holds the comparator in reset until clk rises.
//
// b drives the DAC: the bits decided so far plus the trial bit (DEC = 1 keeps the trial bit
// and means the input is below the trial level, so the code is ~R).
//
// The output register is clocked by valid as well, so that STA times it with the pointer and
// R: the last decision loads d with ~R and ~dec in bit 0 and raises done, the next
// conversion's first decision lowers done. d and done therefore hold from one conversion's
// end to the next one's. ovr is a status of the clk domain: it rises at a clk edge that ends a
// period whose conversion never finished, and falls at the next edge that ends one that did.
// rstn clears every register and presets the pointer, whatever clk does.
module sar_ctrl (
  input  logic       clk,      // 1 MHz sample clock: high = track
  input  logic       rstn,     // active-low reset
  input  logic       valid,    // comparator decision strobe
  input  logic       dec,      // comparator decision, final before valid rises
  input  logic       settled,  // settle_dly(busy): falls t_settle after busy falls
  output logic       smp,      // sample control to cdac
  output logic       busy,     // to settle_dly
  output logic       clkc,     // comparator reset (high) / race start (falling)
  output logic [9:0] b,        // DAC plate code
  output logic       done,     // code ready, held until the next conversion's first decision
  output logic [9:0] d,        // result code, held until the next conversion's end
  output logic       ovr       // the last period ended with its conversion unfinished
);

  logic [9:0] ptr;     // one-hot pointer: the bit under trial; empty after the 10th decision
  logic [9:0] r;       // result register R: 1 = trial bit kept
  logic       last;    // the 10th decision's toggle, read by the clk domain
  logic       seen;    // last, as the previous clk edge read it
  logic       armed;   // a whole period has passed since reset
  logic       track;   // clk high or reset: preset the pointer, clear R

  assign track = clk | ~rstn;

  // pointer and R: sky130_fd_sc_hd dfstp for ptr[9], dfrtp for the others
  always_ff @(posedge valid or posedge track) begin
    if (track) begin
      ptr <= 10'b10_0000_0000;
      r   <= 10'b00_0000_0000;
    end else begin
      ptr <= {1'b0, ptr[9:1]};
      r   <= r | (ptr & {10{dec}});
    end
  end

  // output register
  always_ff @(posedge valid or negedge rstn) begin
    if (!rstn) begin
      d    <= 10'b00_0000_0000;
      done <= 1'b0;
      last <= 1'b0;
    end else if (ptr[0]) begin
      d    <= {~r[9:1], ~dec};
      done <= 1'b1;
      last <= ~last;
    end else if (ptr[9]) begin
      done <= 1'b0;
    end
  end

  // overrun flag
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      seen  <= 1'b0;
      armed <= 1'b0;
      ovr   <= 1'b0;
    end else begin
      seen  <= last;
      armed <= 1'b1;
      ovr   <= armed & (last == seen);
    end
  end

  assign b    = r | ptr;
  assign smp  = clk;
  assign busy = smp | valid;
  assign clkc = smp | ~|ptr | settled;

endmodule
