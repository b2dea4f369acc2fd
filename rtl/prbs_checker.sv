// PRBS checker: seeds itself from the data, locks after clean words, then compares against its own generator.
module prbs_checker #(
  parameter int ORDER = 7,
  parameter int TAP = 6,
  parameter int WIDTH = 32,
  parameter int LOCK_WORDS = 16,       // clean words in a row to lock
  parameter bit KEEP_LOCK = 1'b0,      // once locked, stay locked until restart
  parameter int LOSS_BITS = WIDTH / 4, // errors in a word that count it as lost
  parameter int LOSS_WORDS = 4         // lost words in a row that drop the lock
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       restart,
  input  logic [WIDTH-1:0]           data,      // data[WIDTH-1] the first in time
  output logic                       locked,
  output logic [WIDTH-1:0]           expected,  // registered: reference for data while locked
  output logic [ORDER-1:0]           history,   // last ORDER reference bits before data, [0] the newest
  output logic [$clog2(WIDTH+1)-1:0] errors,    // registered: errors of the last locked word
  output logic                       checked    // registered: the last word was compared
);

  localparam int COUNT_BITS = $clog2(WIDTH + 1);

  // pairwise sums (WIDTH up to 32), evaluated once a word in the clocked process
  function automatic logic [COUNT_BITS-1:0] ones(input logic [WIDTH-1:0] value);
    logic [31:0] sum;
    sum = 32'(value);
    sum = (sum & 32'h55555555) + ((sum >> 1) & 32'h55555555);
    sum = (sum & 32'h33333333) + ((sum >> 2) & 32'h33333333);
    sum = (sum & 32'h0F0F0F0F) + ((sum >> 4) & 32'h0F0F0F0F);
    sum = (sum & 32'h00FF00FF) + ((sum >> 8) & 32'h00FF00FF);
    sum = (sum & 32'h0000FFFF) + ((sum >> 16) & 32'h0000FFFF);
    return sum[COUNT_BITS-1:0];
  endfunction

  // SELF-SYNCHRONOUS PREDICTION
  // each bit predicted from the received bits TAP and ORDER before it
  logic [ORDER+WIDTH-1:0] received;
  logic [WIDTH-1:0] predicted;
  logic primed;
  logic clean;

  assign received = {history, data};
  assign predicted = received[WIDTH+TAP-1:TAP] ^ received[WIDTH+ORDER-1:ORDER];
  // the all-zero stream also obeys the recurrence, and no PRBS window of WIDTH >= ORDER bits is all zero
  assign clean = primed && predicted == data && data != '0;

  // REFERENCE
  // expected is registered with history, from the history that each edge loads: the count of errors then starts
  // at a register (the generator, the comparison and the count in one clk125 period missed 8 ns at the slow
  // corner). expected is the generator's word of history at every cycle, as before.
  logic [ORDER-1:0] history_next;
  logic [WIDTH-1:0] expected_next;

  prbs_generator #(.ORDER(ORDER), .TAP(TAP), .WIDTH(WIDTH)) generator (
    .history(history_next),
    .bits(expected_next)
  );

  // LOCK
  logic [$clog2(LOCK_WORDS+1)-1:0] clean_count;
  logic [$clog2(LOSS_WORDS+1)-1:0] lost_count;
  logic lost;

  // a lost word drops the lock one word later
  assign lost = checked && errors >= COUNT_BITS'(LOSS_BITS);

  // seeded from the data until locked, then run on from its own reference
  always_comb
    if (restart) history_next = history;
    else if (!locked) history_next = data[ORDER-1:0];
    else history_next = expected[ORDER-1:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      expected <= '0;   // the generator's word of the all-zero history
    end else begin
      history <= history_next;
      expected <= expected_next;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      primed <= 1'b0;
      locked <= 1'b0;
      clean_count <= '0;
      lost_count <= '0;
      errors <= '0;
      checked <= 1'b0;
    end else if (restart) begin
      primed <= 1'b0;
      locked <= 1'b0;
      clean_count <= '0;
      lost_count <= '0;
      errors <= '0;
      checked <= 1'b0;
    end else if (!locked) begin
      primed <= 1'b1;
      errors <= '0;
      checked <= 1'b0;
      if (!clean) clean_count <= '0;
      else if (clean_count == ($bits(clean_count))'(LOCK_WORDS - 1)) locked <= 1'b1;
      else clean_count <= clean_count + 1'b1;
    end else begin
      errors <= ones(data ^ expected);
      checked <= 1'b1;
      if (KEEP_LOCK || !lost) lost_count <= '0;
      else if (lost_count == ($bits(lost_count))'(LOSS_WORDS - 1)) begin
        locked <= 1'b0;
        primed <= 1'b0;
        clean_count <= '0;
        lost_count <= '0;
      end else lost_count <= lost_count + 1'b1;
    end

endmodule
