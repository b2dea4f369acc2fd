# rotator: uneven taps on uncoupled pseudo-differential rails

- Failed: four starved inverting stages on each of two independent rails (ck0, ck180) gave tap spacings of 58 to
  200 ps at tt for a mean of 125 ps.
- Cause: each tap's rising edge comes alternately from rising and falling edges of the line, so every rise/fall
  skew of the starved stages and every extra load on one rail (the phase detector's inputs on a2) moves alternate
  taps apart; the first stage also saw the input buffer's sharp edge, not a starved one.
- Tried: two inverters a stage (every tap from like edges): eight inverters then need 62 ps each, and at ss the
  line was 616 to 646 ps at full current against the 500 ps it must reach.
- Fix: cross-coupled starved keepers a third of the stage between a_k and b_k (the two rails cross together), a
  preamble stage z0 so that every tapped stage sees a starved edge, and equal loads on both rails (a2 carries
  the load of b2's sampler buffer, a4 and b4 a next stage's). Spacings 94 to 145 ps at tt before the detector fix.
