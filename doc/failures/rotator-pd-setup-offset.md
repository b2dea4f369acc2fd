# rotator: flip-flop phase detector locked off by its setup time

- Failed: a TSPC flip-flop sampling b0 on a4's rising edge, driving a bang-bang pump, stopped the loop with a4 35 ps
  ahead of b0 at tt (tap spacings 32 to 200 ps in that run).
- Cause: a flip-flop decides at its own sampling instant, a setup time away from the clock crossing, and the loop
  locks there; the data and clock inputs also load the two rails differently.
- Fix: a NAND set-reset arbiter on the two buffered edges (symmetric, so no offset in the schematic), its decision
  sampled a quarter period later by a TSPC flip-flop clocked on b2 and held for a whole period (fine pump).
