// Two 16-bit words at 250 MHz into one 32-bit word at 125 MHz, the older word in the upper half.
module demux2 (
  input  logic        clk250,
  input  logic        rst250_n,  // released on a rising edge of clk250
  input  logic        rst125_n,  // released on a rising edge of clk125
  input  logic [15:0] d,
  output logic        clk125,
  output logic [31:0] word
);

  logic [15:0] d_newer;
  logic [15:0] d_older;

  // d is launched on the rising edge, so it is taken on the falling edge
  always_ff @(negedge clk250 or negedge rst250_n)
    if (!rst250_n) begin
      d_newer <= '0;
      d_older <= '0;
    end else begin
      d_newer <= d;
      d_older <= d_newer;
    end

  // CLOCK DIVIDER
  always_ff @(posedge clk250 or negedge rst250_n)
    if (!rst250_n) clk125 <= 1'b0;
    else clk125 <= ~clk125;

  // clk125 rises half a clk250 period after the falling-edge flops update
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) word <= '0;
    else word <= {d_older, d_newer};

endmodule
