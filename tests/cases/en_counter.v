// Benchmark: 8-bit counter with a count enable.  While en is high the count
// advances on every rising clk; while en is low it holds.  tc is the
// terminal-count strobe (en and count all ones), the usual carry-out for
// cascading.  Free-running divider use: no reset, the count starts anywhere.
module en_counter (
  input  wire       clk,
  input  wire       en,
  output wire [7:0] cnt,
  output wire       tc
);
  reg [7:0] c;
  always @(posedge clk)
    if (en) c <= c + 8'd1;
  assign cnt = c;
  assign tc  = en & (&c);
endmodule
