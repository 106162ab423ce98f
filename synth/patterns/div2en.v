// obtick recognition patterns, family div2en (target obt_div2en_1: toggles on
// a rising CLK edge when EN is high, holds when EN is low).
// Rule: posedge clock, no reset, no init value, and either
//   an enable flop (D == ~Q, EN of either polarity; active-low gets an
//   inverter), or a plain flop whose D == Q ^ T (EN = T) or D == ~(Q ^ T)
//   (EN = ~T): the T flip-flop form that `cnt <= cnt + 1` lowers to, or an
//   enable flop whose D == Q ^ T (EN = E & T, an AND gate is added).

(* extract_order = 0 *)
module obtx_div2en_p (input C, input E, output Q);
  reg q;
  always @(posedge C) if (E) q <= ~q;
  assign Q = q;
endmodule

(* extract_order = 0 *)
module obtx_div2en_n (input C, input E, output Q);
  reg q;
  always @(posedge C) if (!E) q <= ~q;
  assign Q = q;
endmodule

(* extract_order = 0 *)
module obtx_div2en_x (input C, input E, output Q);
  reg q;
  always @(posedge C) q <= q ^ E;
  assign Q = q;
endmodule

(* extract_order = 0 *)
module obtx_div2en_xn (input C, input E, output Q);
  reg q;
  always @(posedge C) q <= ~(q ^ E);
  assign Q = q;
endmodule

(* extract_order = 1 *)
module obtx_div2en_p_qn (input C, input E, output Q, output QN);
  reg q;
  wire qn = ~q;
  always @(posedge C) if (E) q <= qn;
  assign Q = q;
  assign QN = qn;
endmodule

(* extract_order = 1 *)
module obtx_div2en_n_qn (input C, input E, output Q, output QN);
  reg q;
  wire qn = ~q;
  always @(posedge C) if (!E) q <= qn;
  assign Q = q;
  assign QN = qn;
endmodule

// Enable flop whose D is Q ^ T: toggles when E and T are both high
// (mapped with EN = E & T).  This is what `if (en) cnt <= cnt + 1` gives
// for every bit above bit 0.
(* extract_order = 0 *)
module obtx_div2en_et (input C, input E, input T, output Q);
  reg q;
  always @(posedge C) if (E) q <= q ^ T;
  assign Q = q;
endmodule
