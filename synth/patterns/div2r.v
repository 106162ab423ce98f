// obtick recognition patterns, family div2r (target obt_div2r_1: async
// active-low RESET_B forces Q low).
// Rule: posedge clock, asynchronous reset to 0 (either polarity; an
// active-high reset gets an inverter on RESET_B), no enable, no init value,
// D == ~Q.  Reset to 1, synchronous reset or reset plus enable: not matched.

(* extract_order = 0 *)
module obtx_div2r_n (input C, input R, output Q);
  reg q;
  always @(posedge C or negedge R) if (!R) q <= 1'b0; else q <= ~q;
  assign Q = q;
endmodule

(* extract_order = 0 *)
module obtx_div2r_p (input C, input R, output Q);
  reg q;
  always @(posedge C or posedge R) if (R) q <= 1'b0; else q <= ~q;
  assign Q = q;
endmodule

(* extract_order = 1 *)
module obtx_div2r_n_qn (input C, input R, output Q, output QN);
  reg q;
  wire qn = ~q;
  always @(posedge C or negedge R) if (!R) q <= 1'b0; else q <= qn;
  assign Q = q;
  assign QN = qn;
endmodule

(* extract_order = 1 *)
module obtx_div2r_p_qn (input C, input R, output Q, output QN);
  reg q;
  wire qn = ~q;
  always @(posedge C or posedge R) if (R) q <= 1'b0; else q <= qn;
  assign Q = q;
  assign QN = qn;
endmodule
