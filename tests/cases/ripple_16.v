// Benchmark: 16-stage ripple divider.  Stage 0 toggles on every rising clk,
// stage i on every rising edge of stage i-1, so q[i] = clk / 2^(i+1).
// Asynchronous active-low reset clears every stage.
module ripple_16 (
  input  wire        clk,
  input  wire        rst_n,
  output wire [15:0] q
);
  reg [15:0] s;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) s[0] <= 1'b0;
    else        s[0] <= ~s[0];
  genvar i;
  generate
    for (i = 1; i < 16; i = i + 1) begin : stage
      always @(posedge s[i-1] or negedge rst_n)
        if (!rst_n) s[i] <= 1'b0;
        else        s[i] <= ~s[i];
    end
  endgenerate
  assign q = s;
endmodule
