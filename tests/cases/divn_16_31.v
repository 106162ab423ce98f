// Benchmark: programmable divide-by-16..31, a Vaucher chain of four 2/3 cells.
// Cell k is clocked by c[k] (c[0] = clk, c[k+1] = fout of cell k); its modout
// goes to cell k-1's modin, the last cell's modin is tied high.  The chain
// divides clk by 16 + p: `pulse` (modout of the first cell) is high for one
// clk period per output period, `fout` is the last cell's output.
// No reset: the chain is self-starting from any state.
module dm23 (
  input  wire clk,
  input  wire p,
  input  wire modin,
  output wire fout,
  output wire modout
);
  reg t, m;
  always @(posedge clk) begin
    t <= ~(t | (m & p));     // divide by 2, or swallow one cycle (by 3)
    m <= t & modin;          // end of cycle: pass the modulus request on
  end
  assign fout   = t;
  assign modout = m;
endmodule

module divn_16_31 (
  input  wire       clk,
  input  wire [3:0] p,
  output wire       fout,
  output wire       pulse
);
  wire [4:0] c;
  wire [4:0] mo;
  assign c[0]  = clk;
  assign mo[4] = 1'b1;
  genvar k;
  generate
    for (k = 0; k < 4; k = k + 1) begin : stage
      dm23 u (.clk(c[k]), .p(p[k]), .modin(mo[k+1]), .fout(c[k+1]), .modout(mo[k]));
    end
  endgenerate
  assign fout  = c[4];
  assign pulse = mo[0];
endmodule
