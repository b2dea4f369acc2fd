# flow: hold repaired beyond need on the word register

- Failed: the flow inserts about 70 hold buffers (dlygate4sd3_1) on the 32 paths from demux's falling-edge rank to
  the clk125 word register and still reads them 0.41 ns short (-1.42 ns before the repair),
  while the routed design, timed one corner at a time, holds them with 1.08 ns to spare at the slow corner and
  1.50 ns at the fast one (the run of commit d70285c).
- Cause: with both corners in one session the flow times the fast corner with the slow corner's clock latency up
  to the divider flop, so clk125 reaches the word register far later than it does at the fast corner. The buffers
  themselves are needed: at the slow corner clk125 arrives 4.2 ns after clk250 (divider flop, the kept clkbuf_2,
  the tree), and without their 1.98 ns the word's hold check against the rank, which clk250's falling edge updates
  2 ns after the rising one, is about 0.9 ns short.
- Fix: none made; about half of those buffers could go with a hold repair at one corner a session, or with a
  clk125 root that adds less delay than the clkbuf_2 in rtl/demux2.sv. They cost little area and no routing time.
