// Training sequencer: middle-slicer plateau scan, alignment, then a sweep of every threshold against PRBS7.
module train #(
  parameter int CAL_WAIT_CYCLES = 16384, // wait for the calibration before going on with the held code
  parameter int SETTLE_CYCLES = 64,      // after each code change, before counting
  parameter int ALIGN_WAIT_CYCLES = 2048 // beyond the aligner's own time-out
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [31:0] word,              // aligned word, oldest symbol in word[31:30]
  input  logic [3:0]  rotation,
  input  logic [15:0] ref_msb,           // reference of word, [15] the oldest symbol
  input  logic [15:0] ref_lsb,
  input  logic        align_done,
  input  logic        align_fail,
  input  logic        code_write,        // register override
  input  logic [2:0]  code_index,
  input  logic [6:0]  code_value,
  output logic        align_start,
  output logic [6:0]  p0t0,
  output logic [6:0]  p0t1,
  output logic [6:0]  p0t2,
  output logic [6:0]  p1t0,
  output logic [6:0]  p1t1,
  output logic [6:0]  p1t2,
  output logic        train_done,
  output logic [5:0]  train_fail         // p0t0, p0t1, p0t2, p1t0, p1t1, p1t2 from bit 0
);

  localparam logic [6:0] MIDDLE = 7'd64;
  localparam logic [6:0] TOP = 7'd127;
  localparam int COUNT_WORDS = 32;       // 254 symbols of each phase: 31 words and 6 symbols of the last
  localparam logic [7:0] BAND_LOW = 8'd96;   // ones-count plateau accepted within a quarter of one half
  localparam logic [7:0] BAND_HIGH = 8'd158;

  typedef enum logic [2:0] {WAIT_CAL, PLATEAU, ALIGN, SWEEP_MIDDLE, SWEEP_HIGH, SWEEP_LOW, DONE} state_t;
  // after the last code, EDGES and WIDEST register the window's ends and the widest full window, one clock each,
  // before FINISH sets the codes from them
  typedef enum logic [2:0] {SETTLE, COUNT, DRAIN, EVALUATE, EDGES, WIDEST, FINISH} step_t;
  localparam logic [1:0] ONES = 2'd0;          // msb ones, for the plateau
  localparam logic [1:0] MSB_ERRORS = 2'd1;
  localparam logic [1:0] UPPER_ERRORS = 2'd2;  // lsb errors of reference symbols +1 and +3
  localparam logic [1:0] LOWER_ERRORS = 2'd3;  // lsb errors of reference symbols -3 and -1

  state_t state;
  step_t step;
  logic [1:0] measure;
  logic [14:0] wait_count;
  logic [6:0] sweep_code;
  logic [5:0] settle_count;
  logic [4:0] word_count;
  logic [1:0] kind;                      // slicer swept: 0 t0, 1 t1, 2 t2
  logic [5:0][6:0] codes;

  assign p0t0 = codes[0];
  assign p0t1 = codes[1];
  assign p0t2 = codes[2];
  assign p1t0 = codes[3];
  assign p1t1 = codes[4];
  assign p1t2 = codes[5];

  assign measure = state == PLATEAU ? ONES : state == SWEEP_HIGH ? UPPER_ERRORS
                 : state == SWEEP_LOW ? LOWER_ERRORS : MSB_ERRORS;
  assign kind = state == SWEEP_HIGH ? 2'd2 : state == SWEEP_LOW ? 2'd0 : 2'd1;

  // SYMBOL COUNTS OF ONE WORD
  // Phase positions are fixed in the demux word, where even symbols (from the oldest) are phase 1;
  // the rotation moves them by its own parity.
  logic [15:0] msb, lsb, selected;
  logic [15:0] phase_mask [2];

  assign msb = {word[31], word[29], word[27], word[25], word[23], word[21], word[19], word[17],
                word[15], word[13], word[11], word[9], word[7], word[5], word[3], word[1]};
  assign lsb = {word[30], word[28], word[26], word[24], word[22], word[20], word[18], word[16],
                word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0]};

  assign selected = measure == ONES ? msb
                  : measure == MSB_ERRORS ? msb ^ ref_msb
                  : measure == UPPER_ERRORS ? (lsb ^ ref_lsb) & ref_msb
                  : (lsb ^ ref_lsb) & ~ref_msb;

  // the last word adds the six oldest symbols of each phase
  logic [15:0] last_mask;
  assign last_mask = word_count == 5'(COUNT_WORDS - 1) ? 16'hFFF0 : 16'hFFFF;
  assign phase_mask[1] = (rotation[0] ? 16'h5555 : 16'hAAAA) & last_mask;
  assign phase_mask[0] = (rotation[0] ? 16'hAAAA : 16'h5555) & last_mask;

  // counted in the clocked process, so that simulation evaluates it once a word
  function automatic logic [4:0] ones16(input logic [15:0] value);
    logic [15:0] sum;
    sum = (value & 16'h5555) + ((value >> 1) & 16'h5555);
    sum = (sum & 16'h3333) + ((sum >> 2) & 16'h3333);
    sum = (sum & 16'h0F0F) + ((sum >> 4) & 16'h0F0F);
    sum = (sum & 16'h00FF) + ((sum >> 8) & 16'h00FF);
    return sum[4:0];
  endfunction

  // SWEEP SEQUENCE
  logic sweep_start;   // entering a sweep state
  logic sweeping;
  logic last_code;
  assign sweeping = state == PLATEAU || state == SWEEP_MIDDLE || state == SWEEP_HIGH || state == SWEEP_LOW;
  assign last_code = sweep_code == TOP;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= SETTLE;
      sweep_code <= '0;
      settle_count <= '0;
      word_count <= '0;
    end else if (sweep_start) begin
      step <= SETTLE;
      sweep_code <= '0;
      settle_count <= '0;
      word_count <= '0;
    end else if (sweeping) begin
      case (step)
        SETTLE:
          if (settle_count == 6'(SETTLE_CYCLES - 1)) begin
            settle_count <= '0;
            step <= COUNT;
          end else settle_count <= settle_count + 6'd1;
        COUNT:
          if (word_count == 5'(COUNT_WORDS - 1)) begin
            word_count <= '0;
            step <= DRAIN;
          end else word_count <= word_count + 5'd1;
        DRAIN:
          step <= EVALUATE;
        EVALUATE:
          if (last_code) step <= EDGES;
          else begin
            sweep_code <= sweep_code + 7'd1;
            step <= SETTLE;
          end
        EDGES:
          step <= WIDEST;
        WIDEST:
          step <= FINISH;
        default: ;
      endcase
    end

  // the symbols to count are registered first, and added up one word later
  logic [15:0] counted [2];
  logic counting;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      counting <= 1'b0;
      counted[0] <= '0;
      counted[1] <= '0;
    end else begin
      counting <= step == COUNT;
      counted[0] <= selected & phase_mask[0];
      counted[1] <= selected & phase_mask[1];
    end

  // WINDOW AND PLATEAU TRACKING PER PHASE
  logic [7:0] total [2];
  logic [7:0] previous_total [2];
  logic [6:0] run_start [2];
  logic [7:0] run_length [2];
  logic [6:0] best_start [2];
  logic [7:0] best_length [2];
  logic [6:0] centre [2];
  logic found [2];
  logic [7:0] best_last [2];
  logic at_bottom [2];
  logic at_top [2];

  for (genvar p = 0; p < 2; p++) begin : gen_phase
    logic good;
    logic continues;

    // a plateau is a run of codes with one ones-count near one half; a window a run without errors
    assign good = measure == ONES ? (total[p] >= BAND_LOW && total[p] <= BAND_HIGH) : total[p] == 8'd0;
    assign continues = good && run_length[p] != 8'd0 && (measure != ONES || total[p] == previous_total[p]);

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        total[p] <= '0;
        previous_total[p] <= '0;
        run_start[p] <= '0;
        run_length[p] <= '0;
        best_start[p] <= '0;
        best_length[p] <= '0;
      end else if (sweep_start) begin
        total[p] <= '0;
        run_length[p] <= '0;
        best_length[p] <= '0;
      end else if (counting) begin
        total[p] <= total[p] + 8'(ones16(counted[p]));
      end else if (step == EVALUATE) begin
        total[p] <= '0;
        previous_total[p] <= total[p];
        if (!good) run_length[p] <= '0;
        else if (continues) begin
          run_length[p] <= run_length[p] + 8'd1;
          if (run_length[p] + 8'd1 > best_length[p]) begin
            best_start[p] <= run_start[p];
            best_length[p] <= run_length[p] + 8'd1;
          end
        end else begin
          run_start[p] <= sweep_code;
          run_length[p] <= 8'd1;
          if (best_length[p] == 8'd0) begin
            best_start[p] <= sweep_code;
            best_length[p] <= 8'd1;
          end
        end
      end

    assign found[p] = best_length[p] != 8'd0;
    assign centre[p] = best_start[p] + 7'((best_length[p] - 8'd1) >> 1);

    // the window's last code and ends, registered at EDGES
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        best_last[p] <= '0;
        at_bottom[p] <= 1'b0;
        at_top[p] <= 1'b0;
      end else if (step == EDGES) begin
        best_last[p] <= 8'(best_start[p]) + best_length[p] - 8'd1;
        at_bottom[p] <= found[p] && best_start[p] == 7'd0;
        at_top[p] <= found[p] && 8'(best_start[p]) + best_length[p] - 8'd1 == 8'(TOP);
      end
  end

  // LARGEST FULL WINDOW
  // The widest error-free window of the threshold sweeps so far (t1 first, then t2, then t0; both phases) that
  // reached neither end code. A window that runs into an end of the DAC has lost its outer edge; it is read as
  // starting at its inner edge and as wide as this one, an inner eye of about the same height.
  logic [7:0] largest_full;
  logic [7:0] full_length [2];
  logic [7:0] widest;
  logic [7:0] seen;        // registered at WIDEST
  logic [7:0] seen_half;

  for (genvar p = 0; p < 2; p++) begin : gen_full
    assign full_length[p] = found[p] && !at_bottom[p] && !at_top[p] ? best_length[p] : 8'd0;
  end

  always_comb begin
    widest = largest_full;
    if (full_length[0] > widest) widest = full_length[0];
    if (full_length[1] > widest) widest = full_length[1];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) seen <= '0;
    else if (step == WIDEST) seen <= widest;
  assign seen_half = seen >> 1;

  // SEQUENCER
  logic [6:0] saved_swept [2];
  logic [6:0] saved_held [2];
  logic [6:0] result [2];   // code a sweep leaves
  logic window_ok [2];
  logic [7:0] from_top [2];    // a window at code 127: its inner edge plus half the largest full window
  logic [7:0] from_bottom [2]; // a window at code 0: its inner edge less that half

  // The code a sweep leaves: the centre of a full window. A window at one end (train_fail raised) keeps a usable
  // code: its inner edge moved by half the largest full window towards the end, or the end code where that lies
  // beyond it or no full window was seen. No window, or one across every code, keeps the code before the sweep.
  for (genvar p = 0; p < 2; p++) begin : gen_result
    assign window_ok[p] = found[p] && !at_bottom[p] && !at_top[p];
    logic [6:0] top_code, bottom_code;
    assign from_top[p] = 8'(best_start[p]) + seen_half;
    assign from_bottom[p] = best_last[p] - seen_half;
    assign top_code = seen == 8'd0 || from_top[p] > 8'(TOP) ? TOP : from_top[p][6:0];
    assign bottom_code = seen == 8'd0 || best_last[p] < seen_half ? 7'd0 : from_bottom[p][6:0];
    assign result[p] = window_ok[p] ? centre[p]
                     : at_top[p] && !at_bottom[p] ? top_code
                     : at_bottom[p] && !at_top[p] ? bottom_code
                     : saved_swept[p];
  end

  // A code written through the register port before training is done ends the training: the codes of the sweep
  // in progress go back to their values before it, the written code stands, and every slicer whose training had
  // not finished gets its train_fail bit.
  logic write_ends;
  assign write_ends = code_write && code_index < 3'd6 && state != DONE;

  assign sweep_start = (state == WAIT_CAL && (cal_done || cal_fail || wait_count == 15'(CAL_WAIT_CYCLES - 1)))
                    || (state == ALIGN && align_done)
                    || ((state == SWEEP_MIDDLE || state == SWEEP_HIGH) && step == FINISH);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= WAIT_CAL;
      wait_count <= '0;
      align_start <= 1'b0;
      train_done <= 1'b0;
      train_fail <= '0;
      codes <= {6{MIDDLE}};
      saved_swept[0] <= MIDDLE;
      saved_swept[1] <= MIDDLE;
      saved_held[0] <= MIDDLE;
      saved_held[1] <= MIDDLE;
      largest_full <= '0;
    end else begin
      align_start <= 1'b0;

      case (state)
        WAIT_CAL: begin
          wait_count <= wait_count + 15'd1;
          if (sweep_start) begin
            state <= PLATEAU;
            saved_swept[0] <= codes[1];
            saved_swept[1] <= codes[4];
            codes[1] <= '0;
            codes[4] <= '0;
          end
        end

        PLATEAU:
          if (step == FINISH) begin
            codes[1] <= found[0] ? centre[0] : saved_swept[0];
            codes[4] <= found[1] ? centre[1] : saved_swept[1];
            state <= ALIGN;
            wait_count <= '0;
          end else if (step == EVALUATE && !last_code) begin
            codes[1] <= sweep_code + 7'd1;
            codes[4] <= sweep_code + 7'd1;
          end

        ALIGN: begin
          // the aligner starts once the middle codes have settled
          wait_count <= wait_count + 15'd1;
          align_start <= wait_count == 15'(SETTLE_CYCLES - 1);
          if (align_done) begin
            state <= SWEEP_MIDDLE;
            saved_swept[0] <= codes[1];
            saved_swept[1] <= codes[4];
            codes[1] <= '0;
            codes[4] <= '0;
          end else if (align_fail || wait_count == 15'(ALIGN_WAIT_CYCLES - 1)) begin
            state <= DONE;
            train_fail <= 6'b111111;
            train_done <= 1'b1;
          end
        end

        SWEEP_MIDDLE, SWEEP_HIGH, SWEEP_LOW:
          if (step == FINISH) begin
            largest_full <= seen;
            codes[kind] <= result[0];
            codes[3 + kind] <= result[1];
            if (!window_ok[0]) train_fail[kind] <= 1'b1;
            if (!window_ok[1]) train_fail[3 + kind] <= 1'b1;
            case (state)
              SWEEP_MIDDLE: begin
                // t2 next, with t0 held at code 0 so that it reads 1 for every symbol
                state <= SWEEP_HIGH;
                saved_swept[0] <= codes[2];
                saved_swept[1] <= codes[5];
                saved_held[0] <= codes[0];
                saved_held[1] <= codes[3];
                codes[2] <= '0;
                codes[5] <= '0;
                codes[0] <= '0;
                codes[3] <= '0;
              end
              SWEEP_HIGH: begin
                // t0 next, with t2 held at code 127 so that it reads 0 for every symbol
                state <= SWEEP_LOW;
                saved_swept[0] <= saved_held[0];
                saved_swept[1] <= saved_held[1];
                saved_held[0] <= result[0];
                saved_held[1] <= result[1];
                codes[0] <= '0;
                codes[3] <= '0;
                codes[2] <= TOP;
                codes[5] <= TOP;
              end
              default: begin
                state <= DONE;
                train_done <= 1'b1;
                codes[2] <= saved_held[0];
                codes[5] <= saved_held[1];
              end
            endcase
          end else if (step == EVALUATE && !last_code) begin
            codes[kind] <= sweep_code + 7'd1;
            codes[3 + kind] <= sweep_code + 7'd1;
          end

        default: ;
      endcase

      if (write_ends) begin
        state <= DONE;
        train_done <= 1'b1;
        case (state)
          PLATEAU, SWEEP_MIDDLE: begin
            codes[1] <= saved_swept[0];
            codes[4] <= saved_swept[1];
            train_fail <= 6'b111111;
          end
          SWEEP_HIGH: begin
            codes[2] <= saved_swept[0];
            codes[5] <= saved_swept[1];
            codes[0] <= saved_held[0];
            codes[3] <= saved_held[1];
            train_fail <= train_fail | 6'b101101;
          end
          SWEEP_LOW: begin
            codes[0] <= saved_swept[0];
            codes[3] <= saved_swept[1];
            codes[2] <= saved_held[0];
            codes[5] <= saved_held[1];
            train_fail <= train_fail | 6'b001001;
          end
          default: train_fail <= 6'b111111;
        endcase
      end
      if (code_write && code_index < 3'd6) codes[code_index] <= code_value;
    end

endmodule
