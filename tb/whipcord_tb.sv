// Testbench top for cocotb: clocks, d played from a block the bench writes, chg periods counted for the comparator.
`timescale 1ns / 1ps

module whipcord_tb #(
  parameter int BLOCK = 64  // d words a block
);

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

  // 250 MHz
  always #2 clk250 = ~clk250;

  // D PLAYBACK
  // The bench writes block (word 0 in the top 16 bits) and sets playing; request toggles once the last word
  // of a block is launched, and the bench writes the next block before the following rising edge.
  logic [BLOCK*16-1:0] block = '0;
  // zero until the first block: a block equal to the one before wakes no process, and an unwritten word would
  // play unknown bits into the logic
  logic [15:0] words [BLOCK];

  initial for (int k = 0; k < BLOCK; k++) words[k] = '0;
  logic playing = 1'b0;
  logic request = 1'b0;
  int unsigned index = 0;

  // unpacked once a block, so that each cycle reads one word
  always @(block)
    for (int k = 0; k < BLOCK; k++) words[k] = block[(BLOCK - 1 - k)*16 +: 16];

  always @(posedge clk250)
    if (playing) begin
      d <= words[index];
      if (index == BLOCK - 1) begin
        index <= 0;
        request <= ~request;
      end else index <= index + 1;
    end else begin
      d <= '0;
      index <= 0;
    end

  // CHG PERIODS OF THE CURRENT DECISION
  int unsigned chg_periods = 0;

  always @(posedge clk125)
    if (cal_rst) chg_periods <= 0;
    else if (cal_chg) chg_periods <= chg_periods + 1;

endmodule
