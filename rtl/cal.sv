// Replica RC calibration loop: binary search, then background tracking with a separate CTLE code.
module cal #(
  parameter int START_CYCLES = 1024,      // start without bias_ok
  parameter int WINDOW = 4,               // decisions per step
  parameter int CHECK_INTERVAL = 256,     // decisions between known-answer checks
  parameter int PIN_LIMIT = 64,           // outward decisions at code 0 or 31
  parameter int TIMEOUT_DECISIONS = 512,  // decisions allowed before the first reversal
  parameter int CONFIRM = 8               // net reversals at a new pair that move ccode
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       cmp,
  output logic       rst_c1,
  output logic       chg,
  output logic       cmpclk,
  output logic [4:0] rcode,
  output logic [4:0] ccode,
  output logic       cal_done,
  output logic       cal_fail
);

  // FRAME OF ONE DECISION (16 clk periods)
  // 0..4 and 11..15: rst_c1; 5: chg (5 and 6 for the two-period check, none for the zero-period check);
  // 8..10: cmpclk; cmp is registered at the edge that ends phase 9, two periods after cmpclk rises, and
  // decided on at the edge that ends phase 10.
  localparam logic [3:0] CHARGE = 4'd5;
  localparam logic [3:0] CLOCK_FIRST = 4'd8;
  localparam logic [3:0] SAMPLE = 4'd10;

  typedef enum logic [1:0] {NORMAL, CHECK_ZERO, CHECK_TWO} kind_t;
  typedef enum logic [1:0] {IDLE, SEARCH, TRACK, FAILED} state_t;

  state_t state;
  kind_t kind;
  logic [3:0] phase;
  logic [1:0] bias_sync;
  logic [10:0] start_count;

  // BIAS OK SYNCHRONISER AND COMPARATOR REGISTER
  logic answer;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_sync <= '0;
      answer <= 1'b0;
    end else begin
      bias_sync <= {bias_sync[0], bias_ok};
      answer <= cmp;
    end

  // START
  logic start;
  assign start = bias_sync[1] || (start_count == 11'(START_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_count <= '0;
    else if (state == IDLE && !start) start_count <= start_count + 11'd1;

  // FRAME SEQUENCER
  logic running;
  logic [3:0] phase_next;
  assign running = (state == SEARCH) || (state == TRACK);
  assign phase_next = phase + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
      rst_c1 <= 1'b1;
      chg <= 1'b0;
      cmpclk <= 1'b0;
    end else if (running) begin
      phase <= phase_next;
      rst_c1 <= (phase_next < CHARGE) || (phase_next > SAMPLE);
      chg <= (phase_next == CHARGE && kind != CHECK_ZERO) || (phase_next == CHARGE + 4'd1 && kind == CHECK_TWO);
      cmpclk <= (phase_next >= CLOCK_FIRST) && (phase_next <= SAMPLE);
    end else begin
      phase <= '0;
      rst_c1 <= 1'b1;
      chg <= 1'b0;
      cmpclk <= 1'b0;
    end

  // DECISION
  logic decide;         // a normal decision is taken at this edge
  logic check_wrong;    // a known-answer check read the wrong answer
  logic pinned_out;     // rcode pinned at an end for the last allowed outward decision
  logic timed_out;
  logic decision_fails;
  logic [$clog2(CHECK_INTERVAL)-1:0] decision_count;
  logic [$clog2(PIN_LIMIT+1)-1:0] pin_count;
  logic [$clog2(TIMEOUT_DECISIONS+1)-1:0] timeout_count;
  logic outward;

  assign decide = running && phase == SAMPLE && kind == NORMAL;
  assign check_wrong = running && phase == SAMPLE
                    && ((kind == CHECK_ZERO && answer) || (kind == CHECK_TWO && !answer));
  assign outward = (rcode == 5'd31 && answer) || (rcode == 5'd0 && !answer);
  assign pinned_out = decide && outward && pin_count == ($bits(pin_count))'(PIN_LIMIT - 1);
  assign timed_out = decide && !cal_done && timeout_count == ($bits(timeout_count))'(TIMEOUT_DECISIONS - 1);
  assign decision_fails = check_wrong || pinned_out || timed_out;

  // known-answer checks at the start and after every CHECK_INTERVAL decisions
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      kind <= CHECK_ZERO;
      decision_count <= '0;
    end else if (running && phase == SAMPLE) begin
      case (kind)
        CHECK_ZERO: kind <= CHECK_TWO;
        CHECK_TWO:  kind <= NORMAL;
        default: begin
          decision_count <= decision_count + 1'b1;
          if (&decision_count) kind <= CHECK_ZERO;
        end
      endcase
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pin_count <= '0;
    else if (rcode != 5'd0 && rcode != 5'd31) pin_count <= '0;
    else if (decide && outward) pin_count <= pin_count + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) timeout_count <= '0;
    else if (decide && !cal_done) timeout_count <= timeout_count + 1'b1;

  // DECISION WINDOW
  logic [$clog2(WINDOW+1)-1:0] window_count;
  logic [$clog2(WINDOW+1)-1:0] window_ups;
  logic window_full;
  logic step_up;
  logic step_down;
  logic [$clog2(WINDOW+1)-1:0] ups_now;

  assign ups_now = window_ups + (answer ? 1'b1 : 1'b0);
  assign window_full = decide && window_count == ($bits(window_count))'(WINDOW - 1);
  assign step_up = window_full && ups_now > ($bits(ups_now))'(WINDOW / 2);
  assign step_down = window_full && ups_now < ($bits(ups_now))'(WINDOW / 2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_count <= '0;
      window_ups <= '0;
    end else if (window_full) begin
      window_count <= '0;
      window_ups <= '0;
    end else if (decide) begin
      window_count <= window_count + 1'b1;
      window_ups <= ups_now;
    end

  // the outcome of a decision is applied one edge later, in phase 11, to keep the paths short
  logic window_done, go_up, go_down, fails;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_done <= 1'b0;
      go_up <= 1'b0;
      go_down <= 1'b0;
      fails <= 1'b0;
    end else begin
      window_done <= window_full;
      go_up <= step_up;
      go_down <= step_down;
      fails <= decision_fails;
    end

  // SEARCH AND TRACKING
  logic [2:0] bit_index;
  logic last_up;        // direction of the last step
  logic stepped;        // a step was taken since the search
  logic [4:0] pair_low;
  logic [4:0] candidate;
  logic [$clog2(CONFIRM+1)-1:0] confirm_count;
  logic reversal;

  // a reversal is a step against the last one; the pair is the two codes it moved between
  assign reversal = state == TRACK && stepped && ((go_up && !last_up && rcode != 5'd31)
                                                  || (go_down && last_up && rcode != 5'd0));
  assign pair_low = go_up ? rcode : rcode - 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      rcode <= 5'd16;
      ccode <= 5'd16;
      bit_index <= 3'd4;
      last_up <= 1'b0;
      stepped <= 1'b0;
      candidate <= '0;
      confirm_count <= '0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) state <= SEARCH;

        SEARCH:
          if (fails) begin
            state <= FAILED;
            cal_fail <= 1'b1;
          end else if (window_done) begin
            // keep the trial bit unless C1 is too large
            if (go_down) rcode[bit_index] <= 1'b0;
            if (bit_index == 3'd0) state <= TRACK;
            else begin
              rcode[bit_index - 3'd1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end

        TRACK:
          if (fails) begin
            state <= FAILED;
            cal_fail <= 1'b1;
            cal_done <= 1'b0;
          end else if ((go_up && rcode != 5'd31) || (go_down && rcode != 5'd0)) begin
            rcode <= go_up ? rcode + 5'd1 : rcode - 5'd1;
            last_up <= go_up;
            stepped <= 1'b1;
            if (reversal) begin
              if (!cal_done) begin
                cal_done <= 1'b1;
                ccode <= pair_low;
                confirm_count <= '0;
              end else if (pair_low == ccode) begin
                // a reversal at the held pair counts against the candidate
                if (confirm_count != '0) confirm_count <= confirm_count - 1'b1;
              end else if (pair_low == candidate && confirm_count == ($bits(confirm_count))'(CONFIRM - 1)) begin
                ccode <= pair_low;
                confirm_count <= '0;
              end else if (pair_low == candidate) begin
                confirm_count <= confirm_count + 1'b1;
              end else begin
                candidate <= pair_low;
                confirm_count <= ($bits(confirm_count))'(1);
              end
            end
          end

        default: ;
      endcase
    end

endmodule
