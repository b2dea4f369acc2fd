// Receiver logic: 32-bit words at 125 MHz, alignment, PRBS checkers, calibration and training loops, registers.
module whipcord_logic (
  input  logic        clk250,
  input  logic        rst_n,
  input  logic [15:0] d,
  input  logic        cmp,
  input  logic        bias_ok,
  input  logic [4:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,
  output logic        clk125,
  output logic [31:0] word,
  output logic [4:0]  rcode,
  output logic [4:0]  ccode,
  output logic        cal_rst,
  output logic        cal_chg,
  output logic        cal_cmpclk,
  output logic [6:0]  p0t0,
  output logic [6:0]  p0t1,
  output logic [6:0]  p0t2,
  output logic [6:0]  p1t0,
  output logic [6:0]  p1t1,
  output logic [6:0]  p1t2,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        align_done,
  output logic        align_fail,
  output logic        train_done,
  output logic [5:0]  train_fail,
  output logic        prbs_lock
);

  // RESETS
  logic rst250_n, rst125_n;

  reset_sync sync250 (.clk(clk250), .rst_n(rst_n), .rst_n_sync(rst250_n));
  reset_sync sync125 (.clk(clk125), .rst_n(rst_n), .rst_n_sync(rst125_n));

  // DEMUX
  logic [31:0] demux_word;

  demux2 demux (
    .clk250(clk250),
    .rst250_n(rst250_n),
    .rst125_n(rst125_n),
    .d(d),
    .clk125(clk125),
    .word(demux_word)
  );

  // ALIGNMENT
  logic align_start;
  logic [3:0] rotation;
  logic [15:0] ref_msb, ref_lsb;

  aligner align (
    .clk(clk125),
    .rst_n(rst125_n),
    .start(align_start),
    .word_in(demux_word),
    .word_out(word),
    .rotation(rotation),
    .align_done(align_done),
    .align_fail(align_fail),
    .ref_msb(ref_msb),
    .ref_lsb(ref_lsb)
  );

  // CALIBRATION
  cal calibration (
    .clk(clk125),
    .rst_n(rst125_n),
    .bias_ok(bias_ok),
    .cmp(cmp),
    .rst_c1(cal_rst),
    .chg(cal_chg),
    .cmpclk(cal_cmpclk),
    .rcode(rcode),
    .ccode(ccode),
    .cal_done(cal_done),
    .cal_fail(cal_fail)
  );

  // TRAINING
  logic code_write;
  logic [2:0] code_index;
  logic [6:0] code_value;

  train training (
    .clk(clk125),
    .rst_n(rst125_n),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .word(word),
    .rotation(rotation),
    .ref_msb(ref_msb),
    .ref_lsb(ref_lsb),
    .align_done(align_done),
    .align_fail(align_fail),
    .code_write(code_write),
    .code_index(code_index),
    .code_value(code_value),
    .align_start(align_start),
    .p0t0(p0t0),
    .p0t1(p0t1),
    .p0t2(p0t2),
    .p1t0(p1t0),
    .p1t1(p1t1),
    .p1t2(p1t2),
    .train_done(train_done),
    .train_fail(train_fail)
  );

  // TRAFFIC CHECKERS
  // both run on the aligned word once training is over; the register block picks one
  logic prbs31;
  logic lock7, lock31, checked7, checked31;
  logic [5:0] errors7, errors31;

  prbs_checker #(.ORDER(7), .TAP(6), .WIDTH(32)) checker7 (
    .clk(clk125),
    .rst_n(rst125_n),
    .restart(!train_done),
    .data(word),
    .locked(lock7),
    .expected(),
    .history(),
    .errors(errors7),
    .checked(checked7)
  );

  prbs_checker #(.ORDER(31), .TAP(28), .WIDTH(32)) checker31 (
    .clk(clk125),
    .rst_n(rst125_n),
    .restart(!train_done),
    .data(word),
    .locked(lock31),
    .expected(),
    .history(),
    .errors(errors31),
    .checked(checked31)
  );

  assign prbs_lock = prbs31 ? lock31 : lock7;

  // REGISTERS
  regs registers (
    .clk(clk125),
    .rst_n(rst125_n),
    .addr(reg_addr),
    .wdata(reg_wdata),
    .we(reg_we),
    .rdata(reg_rdata),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .align_done(align_done),
    .align_fail(align_fail),
    .train_done(train_done),
    .train_fail(train_fail),
    .prbs_lock(prbs_lock),
    .rotation(rotation),
    .rcode(rcode),
    .ccode(ccode),
    .p0t0(p0t0),
    .p0t1(p0t1),
    .p0t2(p0t2),
    .p1t0(p1t0),
    .p1t1(p1t1),
    .p1t2(p1t2),
    .word_errors(prbs31 ? errors31 : errors7),
    .word_checked(prbs31 ? checked31 : checked7),
    .prbs31(prbs31),
    .code_write(code_write),
    .code_index(code_index),
    .code_value(code_value)
  );

endmodule
