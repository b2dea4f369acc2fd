// Reset test: every output bit of whipcord_logic, and every state and counter register of its state machines
// (read through hierarchical probes), known from one cycle after reset on. Icarus takes the else branch of an if
// on an unknown state, so outputs can read known while a state machine without its reset stays unknown.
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

  // STATE PROBES: name and worst count of unknown bits of each register probed
  localparam int PROBES = 96;
  string probe_name [PROBES];
  int probe_unknown [PROBES];
  int probes = 0;

  function automatic int unknown_bits(input logic [63:0] value);
    int count = 0;
    for (int i = 0; i < 64; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic probe(input string name, input logic [63:0] value);
    int found;
    found = unknown_bits(value);
    if (probe_name[probes] == "") probe_name[probes] = name;
    if (found > probe_unknown[probes]) probe_unknown[probes] = found;
    probes++;
  endtask

  // the registers of each state machine and counter; a narrower register reads zero-extended
  task automatic probe_states();
    probes = 0;
    // calibration loop
    probe("cal.state", dut.calibration.state);
    probe("cal.kind", dut.calibration.kind);
    probe("cal.phase", dut.calibration.phase);
    probe("cal.bias_sync", dut.calibration.bias_sync);
    probe("cal.start_count", dut.calibration.start_count);
    probe("cal.answer", dut.calibration.answer);
    probe("cal.decision_count", dut.calibration.decision_count);
    probe("cal.pin_count", dut.calibration.pin_count);
    probe("cal.timeout_count", dut.calibration.timeout_count);
    probe("cal.window_count", dut.calibration.window_count);
    probe("cal.window_ups", dut.calibration.window_ups);
    probe("cal.outcome", {dut.calibration.window_done, dut.calibration.go_up, dut.calibration.go_down,
                          dut.calibration.fails});
    probe("cal.bit_index", dut.calibration.bit_index);
    probe("cal.last_up", {dut.calibration.last_up, dut.calibration.stepped});
    probe("cal.candidate", dut.calibration.candidate);
    probe("cal.confirm_count", dut.calibration.confirm_count);
    // training
    probe("train.state", dut.training.state);
    probe("train.step", dut.training.step);
    probe("train.wait_count", dut.training.wait_count);
    probe("train.sweep_code", dut.training.sweep_code);
    probe("train.settle_count", dut.training.settle_count);
    probe("train.word_count", dut.training.word_count);
    probe("train.counting", dut.training.counting);
    probe("train.counted", {dut.training.counted[0], dut.training.counted[1]});
    probe("train.total", {dut.training.total[0], dut.training.total[1]});
    probe("train.previous_total", {dut.training.previous_total[0], dut.training.previous_total[1]});
    probe("train.run_start", {dut.training.run_start[0], dut.training.run_start[1]});
    probe("train.run_length", {dut.training.run_length[0], dut.training.run_length[1]});
    probe("train.best_start", {dut.training.best_start[0], dut.training.best_start[1]});
    probe("train.best_length", {dut.training.best_length[0], dut.training.best_length[1]});
    probe("train.largest_full", {dut.training.largest_full, dut.training.seen});
    probe("train.edges", {dut.training.best_last[0], dut.training.best_last[1], dut.training.at_bottom[0],
                          dut.training.at_bottom[1], dut.training.at_top[0], dut.training.at_top[1]});
    probe("train.saved_swept", {dut.training.saved_swept[0], dut.training.saved_swept[1]});
    probe("train.saved_held", {dut.training.saved_held[0], dut.training.saved_held[1]});
    // aligner and its checker
    probe("align.state", dut.align.state);
    probe("align.rotation", dut.align.rotation);
    probe("align.word_count", dut.align.word_count);
    probe("align.attempts", dut.align.attempts);
    probe("align.word_previous", dut.align.word_previous);
    probe("align.checker", {dut.align.msb_checker.primed, dut.align.msb_checker.locked,
                            dut.align.msb_checker.clean_count, dut.align.msb_checker.lost_count,
                            dut.align.msb_checker.history, dut.align.msb_checker.expected});
    // traffic checkers
    probe("checker7.state", {dut.checker7.primed, dut.checker7.locked, dut.checker7.clean_count,
                             dut.checker7.lost_count, dut.checker7.history});
    probe("checker7.expected", dut.checker7.expected);
    probe("checker31.state", {dut.checker31.primed, dut.checker31.locked, dut.checker31.clean_count,
                              dut.checker31.lost_count, dut.checker31.history});
    probe("checker31.expected", dut.checker31.expected);
    // demux, reset synchronisers and registers
    probe("demux.divided", dut.demux.divided);
    probe("demux.d", {dut.demux.d_newer, dut.demux.d_older});
    probe("reset_sync", {dut.sync250.stages, dut.sync125.stages});
    probe("regs.control", {dut.registers.code_write, dut.registers.code_index, dut.registers.code_value,
                           dut.registers.errors_held, dut.registers.checked_held, dut.registers.carry});
    probe("regs.error_count", dut.registers.error_count);
    probe("regs.bit_count", dut.registers.bit_count);
    probe("regs.bits_high_held", dut.registers.bits_high_held);
  endtask

  task automatic check();
    for (int i = 0; i < BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    probe_states();
    checks++;
  endtask

  int count, states;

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
    states = 0;
    for (int k = 0; k < probes; k++) begin
      states += probe_unknown[k];
      if (probe_unknown[k] != 0) $display("unknown_state %s %0d", probe_name[k], probe_unknown[k]);
    end
    $display("reset_checks = %0d", checks);
    $display("reset_probes = %0d", probes);
    $display("reset_unknown_output_bits = %0d", count);
    $display("reset_unknown_state_bits = %0d", states);
    $display("reset_unknown_bits = %0d", count + states);
    $finish;
  end

endmodule
