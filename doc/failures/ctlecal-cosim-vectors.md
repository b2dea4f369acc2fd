# ctlecal: d_cosim's vector order and a reset without an edge

- Failed: the calibration RTL under d_cosim drove every output at the undefined level, and then at 0, for the whole run.
- Causes: d_cosim maps the first node of a vector port to its most significant bit, so [clk rst_n bias_ok cmp] put cmp on
  clk; and a rst_n that starts low gives Icarus no negative edge, so the asynchronous reset never ran and every flop stayed X.
- Fix: nodes are listed most significant first ([cmp ok rstn] and the bench clock, dout from cal_fail down to rst_c1), and
  rst_n starts high and falls at 1 ns. The bench stops on cal_done or cal_fail at 0.95 vdd, so an undefined 0.9 V output
  before reset cannot end it.
