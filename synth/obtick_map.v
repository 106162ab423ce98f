// techmap: recognised patterns (cells made by `extract`, see patterns/) ->
// obtick cells.  Only used for families whose cells are in the library.
// Inverters added here ($_NOT_) are mapped to kit inverters by abc later.

module obtx_div2 (input C, output Q);
  obt_div2_1 _TECHMAP_REPLACE_ (.CLK(C), .Q(Q));
endmodule

module obtx_div2_qn (input C, output Q, output QN);
  obt_div2_1 _TECHMAP_REPLACE_ (.CLK(C), .Q(Q));
  \$_NOT_ qn (.A(Q), .Y(QN));
endmodule

module obtx_div2r_n (input C, input R, output Q);
  obt_div2r_1 _TECHMAP_REPLACE_ (.CLK(C), .RESET_B(R), .Q(Q));
endmodule

module obtx_div2r_p (input C, input R, output Q);
  wire rb;
  \$_NOT_ rinv (.A(R), .Y(rb));
  obt_div2r_1 _TECHMAP_REPLACE_ (.CLK(C), .RESET_B(rb), .Q(Q));
endmodule

module obtx_div2r_n_qn (input C, input R, output Q, output QN);
  obt_div2r_1 _TECHMAP_REPLACE_ (.CLK(C), .RESET_B(R), .Q(Q));
  \$_NOT_ qn (.A(Q), .Y(QN));
endmodule

module obtx_div2r_p_qn (input C, input R, output Q, output QN);
  wire rb;
  \$_NOT_ rinv (.A(R), .Y(rb));
  obt_div2r_1 _TECHMAP_REPLACE_ (.CLK(C), .RESET_B(rb), .Q(Q));
  \$_NOT_ qn (.A(Q), .Y(QN));
endmodule

module obtx_div2en_p (input C, input E, output Q);
  obt_div2en_1 _TECHMAP_REPLACE_ (.CLK(C), .EN(E), .Q(Q));
endmodule

module obtx_div2en_x (input C, input E, output Q);
  obt_div2en_1 _TECHMAP_REPLACE_ (.CLK(C), .EN(E), .Q(Q));
endmodule

module obtx_div2en_n (input C, input E, output Q);
  wire en;
  \$_NOT_ einv (.A(E), .Y(en));
  obt_div2en_1 _TECHMAP_REPLACE_ (.CLK(C), .EN(en), .Q(Q));
endmodule

module obtx_div2en_xn (input C, input E, output Q);
  wire en;
  \$_NOT_ einv (.A(E), .Y(en));
  obt_div2en_1 _TECHMAP_REPLACE_ (.CLK(C), .EN(en), .Q(Q));
endmodule

module obtx_div2en_p_qn (input C, input E, output Q, output QN);
  obt_div2en_1 _TECHMAP_REPLACE_ (.CLK(C), .EN(E), .Q(Q));
  \$_NOT_ qn (.A(Q), .Y(QN));
endmodule

module obtx_div2en_n_qn (input C, input E, output Q, output QN);
  wire en;
  \$_NOT_ einv (.A(E), .Y(en));
  obt_div2en_1 _TECHMAP_REPLACE_ (.CLK(C), .EN(en), .Q(Q));
  \$_NOT_ qn (.A(Q), .Y(QN));
endmodule

module obtx_div2en_et (input C, input E, input T, output Q);
  wire en;
  \$_AND_ eand (.A(E), .B(T), .Y(en));
  obt_div2en_1 _TECHMAP_REPLACE_ (.CLK(C), .EN(en), .Q(Q));
endmodule

module obtx_dm23 (input C, input P, input MI, output FO, output MO);
  obt_dm23_1 _TECHMAP_REPLACE_ (.CLK(C), .P(P), .MODIN(MI), .FOUT(FO), .MODOUT(MO));
endmodule

module obtx_dm23_last (input C, input P, output FO, output MO);
  obt_dm23_1 _TECHMAP_REPLACE_ (.CLK(C), .P(P), .MODIN(1'b1), .FOUT(FO), .MODOUT(MO));
endmodule

module obtx_dm45 (input C, input MODE, output Q);
  obt_dm45_1 _TECHMAP_REPLACE_ (.CLK(C), .MODE(MODE), .Q(Q));
endmodule
