// Reset test: every output bit of whipcord_logic known from one cycle after reset on.
`timescale 1ns / 1ps

module reset_tb;

  logic clk250 = 1'b0;
  logic rst_n = 1'b1;
  logic [15:0] d = '0;
  logic cmp = 1'b0;
  logic bias_ok = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic reg_we = 1'b0;

  logic [31:0] reg_rdata;
  logic clk125;
  logic [31:0] word;
  logic [4:0] rcode, ccode;
  logic cal_rst, cal_chg, cal_cmpclk;
  logic [6:0] p0t0, p0t1, p0t2, p1t0, p1t1, p1t2;
  logic cal_done, cal_fail, align_done, align_fail, train_done, prbs_lock;
  logic [5:0] train_fail;

  whipcord_logic dut (.*);

  localparam int BITS = 132;
  logic [BITS-1:0] outputs;
  logic [BITS-1:0] unknown = '0;
  int checks = 0;

  assign outputs = {reg_rdata, clk125, word, rcode, ccode, cal_rst, cal_chg, cal_cmpclk,
                    p0t0, p0t1, p0t2, p1t0, p1t1, p1t2,
                    cal_done, cal_fail, align_done, align_fail, train_done, train_fail, prbs_lock};

  always #2 clk250 = ~clk250;

  // known, changing inputs
  int seed = 7;

  always @(posedge clk250) begin
    d <= 16'($random(seed));
    cmp <= 1'($random(seed));
    reg_addr <= 5'($random(seed));
  end

  task automatic check();
    for (int i = 0; i < BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    checks++;
  endtask

  int count;

  initial begin
    #10.5 rst_n = 1'b0;
    // one clk250 cycle into reset, then every cycle while it is held
    repeat (2) @(posedge clk250);
    #1 check();
    repeat (8) begin
      @(posedge clk250);
      #1 check();
    end
    #0.3 rst_n = 1'b1;
    // one cycle after the release, then every clk250 edge for 256 cycles with the bias starting
    @(posedge clk250);
    #1 check();
    fork
      #400 bias_ok = 1'b1;
    join_none
    repeat (512) begin
      @(clk250);
      #1 check();
    end
    count = 0;
    for (int i = 0; i < BITS; i++) count += unknown[i];
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_bits = %0d", count);
    $finish;
  end

endmodule
