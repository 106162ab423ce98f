// obtick recognition patterns, family dm45 (target obt_dm45_1, divide-by-4/5
// prescaler: on a rising CLK edge q1 <= !(q2 | q3 & MODE), q2 <= q1,
// q3 <= q2, Q = q2).
// Rule: three flops on the same rising clock, no reset, no enable, no init
// value, with exactly this next-state logic (up to the AND/NOT normal form)
// and no other use of q1, q3 or the internal nets.

module obtx_dm45 (input C, input MODE, output Q);
  reg q1, q2, q3;
  always @(posedge C) begin
    q1 <= ~(q2 | (q3 & MODE));
    q2 <= q1;
    q3 <= q2;
  end
  assign Q = q2;
endmodule
