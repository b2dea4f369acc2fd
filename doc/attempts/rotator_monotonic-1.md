# rotator_monotonic, attempt 1

- Design: commit f26bd34 (schematic): four pseudo-differential starved stages with keepers, sampled bang-bang
  arbiter on a few uA, binary-weighted interpolators, output set-reset latch set by x0 while x1 is low and reset
  by x1 while x0 is low.
- Run: `python3 benches/rotator.py --corner tt` by hand (schematic rotator and clkbuf), 516 CPU-s.
- Figure: largest step 43.3 ps (up sweep; 19.0 ps down), smallest -33.6 ps (down -29.1 ps); the loop itself
  rested 22 to 34 ps late (a4 against b0), so no lock time either.
- Seen: within each 16-code segment the delay runs past the next tap (code 15 at 1122 ps, code 16 at 1093 ps);
  the output's duty reached 99.6 % and the narrowest pulse was 89.5 ps: the latch misses its set edge whenever
  x0 and x1 overlap (the interpolated nodes' duty above 50 %), and ck0r's rising edge then follows x1's falling
  edge instead of x0's rising edge.
- Next: the latch set and reset by pulses at the rising edges of x0 and x1 (x inverted and delayed three gates).
