`timescale 1ns / 1ps

// settle_dly: settled rises T_RISE_NS after busy rises or EN falls; it falls T_SETTLE_NS after
// busy falls, or T_SETTLE_EN_NS after EN rises, whichever is later
module settle_model #(
  parameter real T_SETTLE_NS    = 13.0,
  parameter real T_SETTLE_EN_NS = 13.0,
  parameter real T_RISE_NS      = 0.5
) (
  input  logic busy,
  input  logic en,
  output logic settled
);

  integer turn = 0;   // a new edge of busy or EN drops a pending one
  integer fall_turn = 0, rise_turn = 0;
  logic   en_was = 1'b0;

  initial settled = 1'b1;

  always @(busy or en) begin
    turn = turn + 1;
    if (busy === 1'b0 && en === 1'b1)
      fall_turn <= #((en_was !== 1'b1) ? T_SETTLE_EN_NS : T_SETTLE_NS) turn;
    else
      rise_turn <= #(T_RISE_NS) turn;
    en_was = en;
  end

  always @(fall_turn) if (fall_turn == turn) settled = 1'b0;
  always @(rise_turn) if (rise_turn == turn) settled = 1'b1;

endmodule
