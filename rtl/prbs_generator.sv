// PRBS generator: the next WIDTH bits of x^ORDER + x^TAP + 1 from the last ORDER bits, OFFSET bits ahead.
module prbs_generator #(
  parameter int ORDER = 7,
  parameter int TAP = 6,
  parameter int WIDTH = 16,
  parameter int OFFSET = 0
) (
  input  logic [ORDER-1:0] history,  // history[0] the newest bit
  output logic [WIDTH-1:0] bits      // bits[WIDTH-1] the first in time
);

  localparam int SPAN = OFFSET + WIDTH;

  // Each output bit is the parity of a fixed subset of the history. The subsets are found at elaboration
  // by running the recurrence on masks, so the logic is one XOR tree per bit however far ahead it looks.
  function automatic logic [SPAN*ORDER-1:0] masks();
    logic [(ORDER+SPAN)*ORDER-1:0] chain;
    chain = '0;
    for (int t = 0; t < ORDER; t++) chain[t*ORDER +: ORDER] = ORDER'(1) << (ORDER - 1 - t);
    for (int t = ORDER; t < ORDER + SPAN; t++)
      chain[t*ORDER +: ORDER] = chain[(t - TAP)*ORDER +: ORDER] ^ chain[(t - ORDER)*ORDER +: ORDER];
    return chain[(ORDER+SPAN)*ORDER-1 : ORDER*ORDER];
  endfunction

  localparam logic [SPAN*ORDER-1:0] MASKS = masks();

  for (genvar i = 0; i < WIDTH; i++) begin : gen_bit
    assign bits[WIDTH - 1 - i] = ^(history & MASKS[(OFFSET + i)*ORDER +: ORDER]);
  end

endmodule
