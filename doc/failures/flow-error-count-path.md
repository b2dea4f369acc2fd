# flow: the PRBS checkers' error count missed 8 ns at the slow corner

- Failed: the first routed run of the stock flow on sky130hd (ss_100C_1v60, 5 % derate) left clk125 at -0.237 ns
  setup slack, on checker7.errors[3] and three more bits of the PRBS7 and PRBS31 checkers' error counts.
- Cause: one clk125 period held the reference generator's parity trees (from the history register), the
  comparison with the word and the 32-bit ones count, which the platform's adder map built from chains of
  half-adder cells: about 6.8 ns of gates after the register's 1 ns clock to output at ss. A count rewritten as a
  tree of narrow adders was slower in synthesis (-4.9 against -1.8 ns unplaced) and was not kept.
- Fix: adders are mapped by abc rather than the platform's adder cells (ADDER_MAP_FILE empty), which brought that
  path to -0.54 ns unplaced and +0.034 ns routed, too thin to keep; and the checker's reference word is now a
  register loaded with the history, computed from the history that each edge loads, so the count starts at a
  register. The checker's words and timing are the same cycle for cycle (no added latency; counting the errors a
  word later was tried and dropped, since other benches count the checker's latency). Unplaced, the path then
  leaves the worst list (+0.37 ns there, on the register read mux). The logic bench passes (failures = 0 of 21).
