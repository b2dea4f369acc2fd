# logic: PRBS checker locked on an all-zero stream

- Failed: with d held at 0 (a dead lane), the aligner reported align_done and training went on to sweep
  against a reference that did not exist.
- Cause: the self-synchronous checker counts a word as clean when every bit equals the XOR of the bits ORDER
  and TAP before it. An all-zero stream satisfies that recurrence, so 16 zero words locked it.
- Fix: a word counts as clean only if it holds a one. No window of ORDER or more bits of an m-sequence is all
  zero, so a real PRBS7 or PRBS31 stream loses nothing. tb/prbs_tb.sv checks that zeros never lock.
