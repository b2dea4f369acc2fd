# rotator: tap spacing changes with the mux selection

- Failed: the rotator's steps at the segment boundaries (15 -> 16, 31 -> 32, ...) reached -92.3 / +95.7 ps at tt
  and -44.0 / +29.9 ps at ss (bench rotator by hand, commit b23be73), while the steps inside the segments held.
- Cause: the first mux level is NMOS pass gates straight on the starved taps, so a selected tap drives the mux
  node, the second level and the buffer behind them, and an unselected one does not. In a 38 ns debug transient
  at tt the taps a0, a1, b0 and b1 moved 40 to 55 ps earlier, to the end of the run, at the 15 -> 16 step where me0 changed;
  a2, a3, b2 and b3 moved by less than 7 ps. The tap positions, and so every segment's end points, depend on the
  code.
- Fix (not yet made): a minimum inverter on every tap before the mux, each tap loaded alike at every code (the
  detector's taps a4, b0, b2 are already buffered for the same reason).
