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
  logic divided;

  always_ff @(posedge clk250 or negedge rst250_n)
    if (!rst250_n) divided <= 1'b0;
    else divided <= ~divided;

  // The flow maps onto sky130hd with SKY130HD defined: clk125 then leaves the divider through a kept clock buffer,
  // the root of clk125's tree, on whose output the timing constraints create the generated clock (one created on
  // the divider flop's own output stops the clock tree builder). Simulation and lint read the plain assignment.
`ifdef SKY130HD
  sky130_fd_sc_hd__clkbuf_2 clk125_root (.A(divided), .X(clk125));
`else
  assign clk125 = divided;
`endif

  // clk125 rises half a clk250 period after the falling-edge flops update
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) word <= '0;
    else word <= {d_older, d_newer};

endmodule
