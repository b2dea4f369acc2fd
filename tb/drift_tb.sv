// Testbench top for the drift run: the logic bench's block playback for training, then d replayed from a memory.
`timescale 1ns / 1ps

module drift_tb #(
  parameter int BLOCK = 64,          // d words a block of the training's playback
  parameter int BANK_WORDS = 65536   // d words a bank of the replay memory (two banks, at most 2^16 words each)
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

  // TRAINING PLAYBACK, AS THE LOGIC BENCH
  logic [BLOCK*16-1:0] block = '0;
  logic [15:0] words [BLOCK];
  logic playing = 1'b0;
  logic request = 1'b0;
  int unsigned index = 0;

  always @(block)
    for (int k = 0; k < BLOCK; k++) words[k] = block[(BLOCK - 1 - k)*16 +: 16];

  // REPLAY MEMORY
  // The bench writes a file of d words and toggles load; the memory takes them from load_first on. The replay
  // runs through both banks in turn, and bank_done toggles once the last word of a bank is launched, so that
  // the bench refills that bank while the other plays.
  logic [15:0] memory [2*BANK_WORDS];
  logic replay = 1'b0;
  logic load = 1'b0;
  logic bank_done = 1'b0;
  int unsigned load_first = 0;
  logic [16:0] replay_index = '0;  // memory word launched at the next clk250 edge
  string words_file;

  initial
    if (!$value$plusargs("drift_words=%s", words_file)) words_file = "drift_words.hex";

  // the bench's first load comes after the training; a simulator may wake this process at time zero
  always @(load) if ($time > 0) $readmemh(words_file, memory, load_first);

  // D
  always @(posedge clk250)
    if (playing) begin
      d <= words[index];
      if (index == BLOCK - 1) begin
        index <= 0;
        request <= ~request;
      end else index <= index + 1;
    end else if (replay) begin
      d <= memory[replay_index];
      if (replay_index % BANK_WORDS == BANK_WORDS - 1) bank_done <= ~bank_done;
      replay_index <= replay_index == 17'(2 * BANK_WORDS - 1) ? '0 : replay_index + 1'b1;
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
