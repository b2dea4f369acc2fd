// Word aligner: tries rotations of 0 to 15 symbols until a PRBS7 checker locks on the msb stream.
module aligner #(
  parameter int LOCK_WORDS = 16,    // clean msb words to lock, 256 symbols
  parameter int ATTEMPT_WORDS = 24, // words allowed to each rotation
  parameter int MAX_ATTEMPTS = 48   // three passes over the rotations
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [31:0] word_in,      // oldest symbol in word_in[31:30]
  output logic [31:0] word_out,
  output logic [3:0]  rotation,
  output logic        align_done,
  output logic        align_fail,
  output logic [15:0] ref_msb,      // reference symbols of word_out once aligned, [15] the oldest
  output logic [15:0] ref_lsb
);

  // ROTATION
  // word_out is the stream delayed by rotation symbols
  logic [31:0] word_previous;
  logic [63:0] window;

  assign window = {word_previous, word_in} >> (2 * rotation);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_previous <= '0;
      word_out <= '0;
    end else begin
      word_previous <= word_in;
      word_out <= window[31:0];
    end

  // MSB CHECKER
  logic [15:0] msb;
  logic [6:0] history;
  logic restart;
  logic locked;

  assign msb = {word_out[31], word_out[29], word_out[27], word_out[25], word_out[23], word_out[21], word_out[19],
                word_out[17], word_out[15], word_out[13], word_out[11], word_out[9], word_out[7], word_out[5],
                word_out[3], word_out[1]};

  prbs_checker #(.ORDER(7), .TAP(6), .WIDTH(16), .LOCK_WORDS(LOCK_WORDS), .KEEP_LOCK(1'b1)) msb_checker (
    .clk(clk),
    .rst_n(rst_n),
    .restart(restart),
    .data(msb),
    .locked(locked),
    .expected(ref_msb),
    .history(history),
    .errors(),
    .checked()
  );

  // lsb(n) = s(2n + 1) = s(2(n + 64)) for PRBS7 s of period 127: the msb stream 64 symbols ahead
  prbs_generator #(.ORDER(7), .TAP(6), .WIDTH(16), .OFFSET(64)) lsb_reference (
    .history(history),
    .bits(ref_lsb)
  );

  // SEARCH
  typedef enum logic [1:0] {IDLE, TRYING, DONE, FAILED} state_t;
  state_t state;
  logic [$clog2(ATTEMPT_WORDS+1)-1:0] word_count;
  logic [$clog2(MAX_ATTEMPTS+1)-1:0] attempts;

  // restart covers the two words still in the pipeline after a rotation change
  assign restart = state == IDLE || state == FAILED || (state == TRYING && word_count < 2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      rotation <= '0;
      word_count <= '0;
      attempts <= '0;
      align_done <= 1'b0;
      align_fail <= 1'b0;
    end else if (start) begin
      state <= TRYING;
      rotation <= '0;
      word_count <= '0;
      attempts <= '0;
      align_done <= 1'b0;
      align_fail <= 1'b0;
    end else if (state == TRYING) begin
      if (locked) begin
        state <= DONE;
        align_done <= 1'b1;
      end else if (word_count == ($bits(word_count))'(ATTEMPT_WORDS - 1)) begin
        word_count <= '0;
        rotation <= rotation + 4'd1;
        attempts <= attempts + 1'b1;
        if (attempts == ($bits(attempts))'(MAX_ATTEMPTS - 1)) begin
          state <= FAILED;
          align_fail <= 1'b1;
        end
      end else begin
        word_count <= word_count + 1'b1;
      end
    end

endmodule
