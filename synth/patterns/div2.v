// obtick recognition patterns, family div2 (target obt_div2_1).
//
// Each module is a needle for Yosys `extract`: after the same fine-grained
// lowering as the design (proc; opt; techmap; opt), it is a $_DFF_P_ whose D
// is a $_NOT_ of its own Q.  extract only replaces a match when every net that
// is internal to the needle (here D = ~Q) has no other load in the design, and
// (with -wire_attr init) when Q carries no init value, so a flop whose
// inverted Q is used elsewhere matches only the _qn needle, which exposes ~Q
// as a port and keeps the inverter.
// Rule: posedge clock, no reset, no enable, no init value, D == ~Q.

(* extract_order = 0 *)
module obtx_div2 (input C, output Q);
  reg q;
  always @(posedge C) q <= ~q;
  assign Q = q;
endmodule

(* extract_order = 1 *)
module obtx_div2_qn (input C, output Q, output QN);
  reg q;
  wire qn = ~q;
  always @(posedge C) q <= qn;
  assign Q = q;
  assign QN = qn;
endmodule
