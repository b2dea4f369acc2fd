// Calibration loop with one input and one output vector, for d_cosim in ngspice.
//   din[0] clk (clk125)   din[1] rst_n   din[2] bias_ok   din[3] cmp
//   dout[0] rst_c1   dout[1] chg   dout[2] cmpclk   dout[7:3] rcode   dout[12:8] ccode   dout[13] cal_done
//   dout[14] cal_fail
// Every output comes from a flip-flop on clk's rising edge. rst_n is asynchronous: release it away from a rising edge.
`timescale 1ns / 1ps

module cal_cosim (
  input  logic [3:0]  din,
  output logic [14:0] dout
);

  logic rst_c1, chg, cmpclk, cal_done, cal_fail;
  logic [4:0] rcode, ccode;

  cal calibration (
    .clk(din[0]),
    .rst_n(din[1]),
    .bias_ok(din[2]),
    .cmp(din[3]),
    .rst_c1(rst_c1),
    .chg(chg),
    .cmpclk(cmpclk),
    .rcode(rcode),
    .ccode(ccode),
    .cal_done(cal_done),
    .cal_fail(cal_fail)
  );

  assign dout = {cal_fail, cal_done, ccode, rcode, cmpclk, chg, rst_c1};

endmodule
