# logic: the reset test looked at outputs only

- Failed (design review R6-7): with the reset of the cal, train or aligner state register deleted, Icarus takes
  the else branch of an if (or a case's default) on the unknown state; every output read known, the state stayed
  unknown, and reset_unknown_bits read 0.
- Cause: tb/reset_tb.sv checked the 132 output bits and no register inside.
- Fix: it also probes, through hierarchical names, the state and counter registers of the calibration loop,
  training, aligner, PRBS checkers, demux, reset synchronisers and registers (50 probes), at the same 522 checks;
  reset_unknown_bits counts output and state bits. tests/test_reset_faults.py applies each planted patch
  (tests/faults/logic_*_state_reset_missing.patch) to a copy and expects the reset test to fail on it: each
  shows unknown state bits with every output known.
