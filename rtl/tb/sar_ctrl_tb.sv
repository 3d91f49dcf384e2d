`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real VREF_V = 1.5;
  localparam real LSB_V = 2.0 * VREF_V / 1024.0;
  localparam real T_SETTLE_NS = 10.0;   // settle_dly's t_settle at tt
  localparam real T_SLOW_NS = 60.0;     // ten bits of this overrun the 500 ns low phase
  localparam integer NCONV = 1100;      // conversions after power-up
  localparam integer MAX_REPORTS = 30;  // failures printed in full

  // kinds of conversion
  localparam integer NORMAL = 0;
  localparam integer HANG_FIRST = 1;   // input on the first trial level: no decision at all
  localparam integer HANG_LAST = 2;    // input on a last trial level: nine decisions
  localparam integer SLOW = 3;         // slow settling: cut short by CLK rising
  localparam integer RESET_CONV = 4;   // RSTN pulsed in the conversion, which then restarts
  localparam integer RESET_TRACK = 5;  // RSTN pulsed in the track phase before it
  localparam integer RESET_LATE = 6;   // RSTN pulsed late in the conversion: no time to finish,
                                       // and no overrun, since the period is not a whole one

  logic       clk, rstn;
  logic       valid, dec;
  logic       settled;
  logic       smp, busy, clkc, done, ovr;
  logic [9:0] b, d;

  sar_ctrl dut (
    .clk(clk), .rstn(rstn), .valid(valid), .dec(dec), .settled(settled),
    .smp(smp), .busy(busy), .clkc(clkc), .b(b), .done(done), .d(d), .ovr(ovr)
  );

  // ideal DAC: the held input less the trial level of b
  real vin;      // input source
  real vin_s;    // input held at CLK falling
  real vd;
  always @(negedge clk) vin_s = vin;
  always @(vin_s or b) vd = vin_s - trial_v(b);

  // no offset and no noise, so that every code must equal the ideal one
  cmp_model #(.OFFSET_V(0.0), .NOISE_V(0.0), .SEED(1)) cmp (
    .vd(vd), .clkc(clkc), .dec(dec), .valid(valid)
  );

  // settle_dly: settled falls t_settle after busy falls, rises 0.5 ns after busy rises; a
  // pending edge carries the number of the busy edge that made it and is dropped once busy
  // has moved again
  real    t_settle = T_SETTLE_NS;
  integer busy_edge = 0, rise_edge = 0, fall_edge = 0;

  always @(busy) begin
    busy_edge = busy_edge + 1;
    if (busy === 1'b1) rise_edge <= #0.5 busy_edge;
    else fall_edge <= #(t_settle) busy_edge;
  end

  always @(rise_edge) if (rise_edge == busy_edge) settled = 1'b1;
  always @(fall_edge) if (fall_edge == busy_edge) settled = 1'b0;

  // trial level of a plate code: DEC = 1 below it keeps the trial bit
  function automatic real trial_v(input logic [9:0] code);
    return LSB_V * (511.5 - code);
  endfunction

  function automatic integer ideal_code(input real v);
    real x;
    x = $floor((v + VREF_V) / LSB_V + 0.5);
    if (x < 0.0) return 0;
    if (x > 1023.0) return 1023;
    return $rtoi(x);
  endfunction

  // expected state, kept by the bench from its own count of decisions
  integer     conv = -1;          // conversion number, counted at CLK falling
  integer     kind = NORMAL;      // kind of the current conversion
  integer     decisions = 0;      // valid rises counted in this conversion
  logic [9:0] trial_exp;          // the bench's own SAR: trial code of the next race
  logic [9:0] kept;               // trial bits kept so far
  logic [9:0] d_exp = 10'd0;
  logic       done_exp = 1'b0;
  logic       ovr_exp = 1'b0;
  logic       finished = 1'b0;    // a conversion ended since the last CLK rising edge
  logic       armed = 1'b0;       // a CLK rising edge has passed since reset
  logic       released = 1'b0;    // RSTN has been released once since power-up
  real        t_fall = 0.0;
  real        conv_ns_max = 0.0;
  integer     finished_count = 0;
  integer     overrun_count = 0;

  // failure count and report
  integer failures = 0;
  integer reset_unknowns = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= MAX_REPORTS) $display("FAIL at %0.3f ns, conversion %0d: %s", $realtime, conv, what);
  endtask

  function automatic string code_str(input logic [9:0] code);
    return $sformatf("%0d (%b)", code, code);
  endfunction

  function automatic logic should_finish(input integer k);
    return k == NORMAL || k == RESET_CONV || k == RESET_TRACK;
  endfunction

  // bench SAR: restart
  task automatic sar_start();
    decisions = 0;
    trial_exp = 10'b10_0000_0000;
    kept = 10'd0;
  endtask

  // a decision: dec kept at the trial bit, then the next bit down is tried
  always @(posedge valid) begin
    if (rstn === 1'b1 && clk === 1'b0) begin
      decisions = decisions + 1;
      if (decisions > 10) begin
        fail("a decision after the tenth");
      end else begin
        if (dec) kept = kept | (10'b10_0000_0000 >> (decisions - 1));
        if (decisions == 1) done_exp = 1'b0;
        if (decisions < 10) begin
          trial_exp = kept | (10'b10_0000_0000 >> decisions);
        end else begin
          d_exp = ideal_code(vin_s);
          done_exp = 1'b1;
          finished = 1'b1;
          finished_count = finished_count + 1;
          if (!should_finish(kind))
            fail("a conversion planned to overrun finished, so the bench missed its test");
          if ($realtime - t_fall > conv_ns_max) conv_ns_max = $realtime - t_fall;
          trial_exp = 10'd0;
        end
      end
    end
  end

  // race starts: b must be the bench's trial code
  always @(negedge clkc) begin
    if (rstn === 1'b1 && clk === 1'b0 && decisions < 10) begin
      if (b !== trial_exp)
        fail($sformatf("race %0d started on b %s, not %s", decisions + 1, code_str(b),
                       code_str(trial_exp)));
    end
  end

  // outputs against the expected state, just after every change and every 25 ns
  task automatic check_outputs(input string when);
    if (d !== d_exp)
      fail($sformatf("%s: d is %s, expected %s", when, code_str(d), code_str(d_exp)));
    if (done !== done_exp)
      fail($sformatf("%s: done is %b, expected %b", when, done, done_exp));
    if (ovr !== ovr_exp)
      fail($sformatf("%s: ovr is %b, expected %b", when, ovr, ovr_exp));
    if (rstn === 1'b1 && clk === 1'b1 && {smp, busy, clkc} !== 3'b111)
      fail($sformatf("%s: in track smp, busy, clkc are %b, expected 111", when, {smp, busy, clkc}));
    if (rstn === 1'b1 && clk === 1'b1 && b !== 10'b10_0000_0000)
      fail($sformatf("%s: in track b is %s, expected the first trial", when, code_str(b)));
  endtask

  // output bits that are x or z
  task automatic count_unknowns();
    integer n;
    logic [24:0] outputs;
    outputs = {smp, busy, clkc, b, done, d, ovr};
    n = 0;
    for (int i = 0; i < 25; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n = n + 1;
    if (n > 0 && reset_unknowns == 0)
      $display("UNKNOWN at %0.3f ns: {smp, busy, clkc, b, done, d, ovr} are %b", $realtime, outputs);
    reset_unknowns = reset_unknowns + n;
  endtask

  always @(d or done or ovr) begin
    #0.05;
    if (released) check_outputs("on change");
  end

  initial begin
    #1;
    forever begin
      #25;
      if (released) begin
        check_outputs("sampled");
        count_unknowns();
      end
    end
  end

  // CLK rising: a period ends; ovr follows at once
  always @(posedge clk) begin
    if (rstn === 1'b1) begin
      ovr_exp = armed & ~finished;
      if (ovr_exp) overrun_count = overrun_count + 1;
      armed = 1'b1;
      finished = 1'b0;
      if (should_finish(kind) && conv >= 0 && decisions != 10)
        fail($sformatf("no DONE: %0d decisions before CLK rose", decisions));
      sar_start();
      #1;
      if (ovr !== ovr_exp) fail($sformatf("ovr is %b after CLK rose, expected %b", ovr, ovr_exp));
      next_input();
    end
  end

  // CLK falling: the next conversion
  always @(negedge clk) begin
    conv = conv + 1;
    t_fall = $realtime;
    sar_start();
  end

  // reset: every output register cleared
  always @(negedge rstn) begin
    d_exp = 10'd0;
    done_exp = 1'b0;
    ovr_exp = 1'b0;
    armed = 1'b0;
    finished = 1'b0;
    sar_start();
  end

  always @(posedge rstn) begin
    released = 1'b1;
    sar_start();
    #1;
    check_outputs("at RSTN release");
    count_unknowns();
  end

  // inputs: the code sweep in a scrambled order at random points of each code, out-of-range
  // inputs, and the planned overruns and resets
  integer seed = 7;
  integer next = 0;        // number of the conversion that next_input prepares

  function automatic integer plan(input integer n);
    case (n)
      5:        return HANG_FIRST;
      10:       return HANG_LAST;
      11, 12:   return SLOW;
      20:       return RESET_CONV;
      30:       return RESET_TRACK;
      40:       return HANG_LAST;
      41:       return HANG_FIRST;
      50:       return RESET_LATE;
      default:  return NORMAL;
    endcase
  endfunction

  task automatic next_input();
    integer code;
    real frac;
    kind = plan(next);
    t_settle = (kind == SLOW) ? T_SLOW_NS : T_SETTLE_NS;
    case (kind)
      HANG_FIRST: vin = trial_v(10'd512);
      HANG_LAST:  vin = trial_v(10'd301);
      default: begin
        code = (next * 389) % 1024;
        frac = ($random(seed) % 1000) / 1000.0 * 0.45;
        if (next % 97 == 3) vin = VREF_V + 0.1;
        else if (next % 97 == 50) vin = -VREF_V - 0.1;
        else vin = (code + frac) * LSB_V - VREF_V;
      end
    endcase
    if (kind == RESET_TRACK) fork pulse_reset(100.0, 100.0); join_none
    if (kind == RESET_CONV) fork pulse_reset(500.0 + 100.0, 50.0); join_none
    if (kind == RESET_LATE) fork pulse_reset(500.0 + 100.0, 300.0); join_none
    next = next + 1;
  endtask

  task automatic pulse_reset(input real after_ns, input real width_ns);
    #(after_ns);
    rstn = 1'b0;
    #50;
    if (d !== 10'd0 || done !== 1'b0 || ovr !== 1'b0)
      fail($sformatf("in reset d, done, ovr are %b %b %b, expected all 0", d, done, ovr));
    #(width_ns - 50.0);
    rstn = 1'b1;
  endtask

  // power-up: every flop at x, RSTN low with CLK high, then released in the track phase
  initial begin
    #0.5;
    if (d !== 10'bx || done !== 1'bx || ovr !== 1'bx)
      fail("the output register is not at x before reset, so the reset test tests nothing");
    #0.5;
    rstn = 1'b0;
    clk = 1'b1;
    next_input();
    #299;
    rstn = 1'b1;
    #200;
    forever begin
      clk = 1'b0;
      #500;
      clk = 1'b1;
      #500;
    end
  end

  initial begin
    #(1000.0 * (NCONV + 1));
    if (finished_count < NCONV - 20)
      fail($sformatf("only %0d conversions finished", finished_count));
    if (overrun_count < 6) fail($sformatf("only %0d overruns flagged", overrun_count));
    $display("logic bench: %0d conversions, %0d finished, %0d overruns, longest conversion %0.1f ns",
             conv + 1, finished_count, overrun_count, conv_ns_max);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("logic bench finished");
    $finish;
  end

endmodule
