// Register block on clk125: status, control, codes and the PRBS error and bit counters.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [31:0] wdata,
  input  logic        we,
  output logic [31:0] rdata,         // one cycle after addr
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        align_done,
  input  logic        align_fail,
  input  logic        train_done,
  input  logic [5:0]  train_fail,
  input  logic        prbs_lock,
  input  logic [3:0]  rotation,
  input  logic [4:0]  rcode,
  input  logic [4:0]  ccode,
  input  logic [6:0]  p0t0,
  input  logic [6:0]  p0t1,
  input  logic [6:0]  p0t2,
  input  logic [6:0]  p1t0,
  input  logic [6:0]  p1t1,
  input  logic [6:0]  p1t2,
  input  logic [5:0]  word_errors,   // errors of the last checked word
  input  logic        word_checked,
  output logic        prbs31,
  output logic        code_write,
  output logic [2:0]  code_index,
  output logic [6:0]  code_value
);

  // MAP
  localparam logic [4:0] STATUS = 5'h00;
  localparam logic [4:0] CONTROL = 5'h01;
  localparam logic [4:0] CALIBRATION = 5'h02;
  localparam logic [4:0] CODE_FIRST = 5'h04;   // p0t0, p0t1, p0t2, p1t0, p1t1, p1t2 at 0x04 to 0x09
  localparam logic [4:0] CODE_LAST = 5'h09;
  localparam logic [4:0] ERRORS = 5'h0A;
  localparam logic [4:0] BITS_LOW = 5'h0B;
  localparam logic [4:0] BITS_HIGH = 5'h0C;    // taken when BITS_LOW is read

  logic [31:0] error_count;
  logic [47:0] bit_count;
  logic [15:0] bits_high_held;
  logic clear;

  // CONTROL AND OVERRIDES
  assign clear = we && addr == CONTROL && wdata[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs31 <= 1'b0;
      code_write <= 1'b0;
      code_index <= '0;
      code_value <= '0;
    end else begin
      if (we && addr == CONTROL) prbs31 <= wdata[0];
      code_write <= we && addr >= CODE_FIRST && addr <= CODE_LAST;
      code_index <= 3'(addr - CODE_FIRST);
      code_value <= wdata[6:0];
    end

  // COUNTERS
  // The error count adds a word's errors to its low byte and carries into the upper bits one cycle later,
  // which keeps the adder short; it saturates at all ones. The bit count wraps after 2^48 bits (19 hours).
  logic [5:0] errors_held;
  logic checked_held;
  logic [8:0] low_sum;
  logic carry;
  logic full;

  assign low_sum = {1'b0, error_count[7:0]} + 9'(errors_held);
  assign full = &error_count[31:8];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors_held <= '0;
      checked_held <= 1'b0;
      error_count <= '0;
      carry <= 1'b0;
      bit_count <= '0;
    end else if (clear) begin
      errors_held <= '0;
      checked_held <= 1'b0;
      error_count <= '0;
      carry <= 1'b0;
      bit_count <= '0;
    end else begin
      errors_held <= word_errors;
      checked_held <= word_checked;
      if (checked_held) bit_count <= bit_count + 48'd32;
      if (carry) error_count[31:8] <= error_count[31:8] + 24'd1;
      if (checked_held && full && low_sum[8]) begin
        error_count[7:0] <= 8'hFF;
        carry <= 1'b0;
      end else if (checked_held) begin
        error_count[7:0] <= low_sum[7:0];
        carry <= low_sum[8];
      end else carry <= 1'b0;
    end

  // READ
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rdata <= '0;
      bits_high_held <= '0;
    end else begin
      case (addr)
        STATUS:      rdata <= {12'd0, rotation, 2'd0, train_fail, 2'd0, prbs_lock, train_done, align_fail, align_done,
                               cal_fail, cal_done};
        CONTROL:     rdata <= {31'd0, prbs31};
        CALIBRATION: rdata <= {19'd0, ccode, 3'd0, rcode};
        5'h04:       rdata <= {25'd0, p0t0};
        5'h05:       rdata <= {25'd0, p0t1};
        5'h06:       rdata <= {25'd0, p0t2};
        5'h07:       rdata <= {25'd0, p1t0};
        5'h08:       rdata <= {25'd0, p1t1};
        5'h09:       rdata <= {25'd0, p1t2};
        ERRORS:      rdata <= error_count;
        BITS_LOW:    rdata <= bit_count[31:0];
        BITS_HIGH:   rdata <= {16'd0, bits_high_held};
        default:     rdata <= '0;
      endcase
      if (addr == BITS_LOW) bits_high_held <= bit_count[47:32];
    end

endmodule
