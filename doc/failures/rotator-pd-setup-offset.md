# rotator: flip-flop phase detector locked off by its setup time

- Failed: a TSPC flip-flop sampling b0 on a4's rising edge, driving a bang-bang pump, stopped the loop with a4 35 ps
  ahead of b0 at tt (tap spacings 32 to 200 ps in that run).
- Cause: a flip-flop decides at its own sampling instant, a setup time away from the clock crossing, and the loop
  locks there; the data and clock inputs also load the two rails differently.
- Fix: a NAND set-reset arbiter on the two buffered edges (symmetric, so no offset in the schematic; NMOS W=2 so that
  it resolves the right way at ss: at W=1 a 120 ps lead of b0 lost the race), its decision
  sampled by a TSPC flip-flop on b2 and held for a whole period. On the raw b2 (slow edge, about 130 ps after the
  race) the sampler missed its setup and read "a4 late" every period; on b2 through the same two inverters as the
  arbiter inputs it samples about 200 ps after the race.
