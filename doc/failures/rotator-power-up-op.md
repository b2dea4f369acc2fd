# rotator: operating point at ff with both input clocks low

- Failed: with the latch pulses widened, the bench's first transient at ff stopped with "source stepping failed"
  after dynamic and true gmin stepping had failed.
- Cause: the bench's ck180 pulse started low at t = 0, as ck0 did, so both rails of the line had the same input
  and their cross-coupled keepers, the arbiter and the output latch had no preferred state.
- Fix: ck180 is the complement of ck0 from t = 0 (pulse from vdd to 0): source stepping completes.
