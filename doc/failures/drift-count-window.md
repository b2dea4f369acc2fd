# drift: the counters' window placed after the read

- Failed: the model's count of decision errors, taken to compare with the logic's PRBS31 counters, first
  spanned the d words from 3 after the counters' clear to 3 after their read. Errors planted at known words
  of a replayed PRBS31 stream (4096-word banks, Icarus) showed the counters' window 8 to 12 words earlier.
  The replay's own word counter, read by the bench at a clk125 edge, also came out one word apart between two
  reads, because it changes at the same clk250 edge.
- Cause: a d word reaches the counters through the demultiplexer's falling-edge rank, clk125, the aligner,
  the checker and the counter's two registers, so the counters lag the launched words; the sign was taken the
  wrong way round. The word counter read in the same time step as its own update gave either value.
- Fix: the launched word is taken from the simulation time since the replay's first edge, and the window runs
  from the clear's edge less 8 words to the read's edge less 10 in Verilator and in Icarus, found with
  planted errors and held by the bit count (measured again after the checker's count gained a register). The
  model's count is taken with and without 4 edge words, and the bench stops when the counted bits and the
  window differ by more than 8 words; tests/test_drift.py plants an error inside the window and one after
  the read.
