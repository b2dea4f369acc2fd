// PRBS blocks alone: both generators for every PRBS7 history, and the PRBS31 checker on zeros and on a stream.
`timescale 1ns / 1ps

module prbs_tb;

  logic [6:0] history;
  logic [15:0] msb_bits, lsb_bits;

  prbs_generator #(.ORDER(7), .TAP(6), .WIDTH(16)) msb_reference (.history(history), .bits(msb_bits));
  prbs_generator #(.ORDER(7), .TAP(6), .WIDTH(16), .OFFSET(64)) lsb_reference (.history(history), .bits(lsb_bits));

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [31:0] data = '0;
  logic locked, checked;
  logic [5:0] errors;
  int counted = 0;

  prbs_checker #(.ORDER(31), .TAP(28), .WIDTH(32)) stream_checker (
    .clk(clk), .rst_n(rst_n), .restart(1'b0), .data(data), .locked(locked), .expected(), .history(),
    .errors(errors), .checked(checked)
  );

  always #4 clk = ~clk;

  always @(posedge clk) if (checked) counted += errors;

  // PRBS31 words, first bit in time in bit 31
  logic [30:0] state = '1;
  task automatic next_word();
    for (int i = 31; i >= 0; i--) begin
      data[i] = state[27] ^ state[30];
      state = {state[29:0], data[i]};
    end
  endtask

  initial begin
    for (int h = 1; h < 128; h++) begin
      history = 7'(h);
      #1 $display("generator %0d %0d %0d", h, msb_bits, lsb_bits);
    end
    #3 rst_n = 1'b1;
    repeat (40) @(negedge clk);
    $display("zeros locked %0d", locked);
    for (int w = 0; w < 200; w++) begin
      @(negedge clk);
      next_word();
      if (w == 100) data[17] = ~data[17];
      if (w == 150) data[0] = ~data[0];
    end
    // the last word's errors are registered one edge later
    @(negedge clk);
    $display("stream locked %0d errors %0d", locked, counted);
    $finish;
  end

endmodule
