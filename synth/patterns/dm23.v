// obtick recognition patterns, family dm23 (target obt_dm23_1, the chainable
// Vaucher divide-by-2/3 cell: FOUT = T, MODOUT = M, on a rising CLK edge
//   T <= !T & !(M & P),  M <= T & MODIN).
// Rule: two flops on the same rising clock, no reset, no enable, no init
// value, whose next-state logic is exactly this (in any form that lowers to
// the same AND/NOT graph: De Morgan variants, operand order), with no other
// use of the internal nets (!T, M & P).  Chains are recognised cell by cell:
// FOUT of one cell clocks the next, MODOUT feeds the previous cell's MODIN.
// The last cell of a chain has MODIN tied high, where the M flop's next state
// is just T: obtx_dm23_last maps it with MODIN = 1.

(* extract_order = 0 *)
module obtx_dm23 (input C, input P, input MI, output FO, output MO);
  reg t, m;
  always @(posedge C) begin
    t <= ~t & ~(m & P);
    m <= t & MI;
  end
  assign FO = t;
  assign MO = m;
endmodule

(* extract_order = 1 *)
module obtx_dm23_last (input C, input P, output FO, output MO);
  reg t, m;
  always @(posedge C) begin
    t <= ~t & ~(m & P);
    m <= t;
  end
  assign FO = t;
  assign MO = m;
endmodule
