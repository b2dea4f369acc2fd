# logic: the end-window code missed setup at the slow corner

- Failed: the flow (`signoff sim signoff/whipcord.toml flow`) after the end-window change to rtl/train.sv gave a
  setup slack of -4.70 ns at ss_100C_1v60, from training.best_length through the window's ends, the widest full
  window and the inner edge's sum into the threshold codes: 12.3 ns of logic in one clk125 period.
- Cause: the ends of the best window, the widest full window and the code from them were all combinational from
  the window registers to the codes at FINISH.
- Fix: two steps after a sweep's last code, EDGES and WIDEST, register the window's last code and its ends, then the
  widest full window; FINISH adds half of it to the inner edge. A sweep takes two clk125 cycles longer.
