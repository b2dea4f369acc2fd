# rotator: tap spacing changes with the mux selection

- Failed: the rotator's steps at the segment boundaries (15 -> 16, 31 -> 32, ...) reached -92.3 / +95.7 ps at tt
  and -44.0 / +29.9 ps at ss (bench rotator by hand, commit b23be73), while the steps inside the segments held.
- Cause: the first mux level is NMOS pass gates straight on the starved taps, so a selected tap drives the mux
  node, the second level and the buffer behind them, and an unselected one does not. In a 38 ns debug transient
  at tt the taps a0, a1, b0 and b1 moved 40 to 55 ps earlier, to the end of the run, at the 15 -> 16 step where me0 changed;
  a2, a3, b2 and b3 moved by less than 7 ps. The tap positions, and so every segment's end points, depend on the
  code.
- Fix: a minimum inverter on every tap before the mux (MTP/MTN), a4 and b4 loaded by the same inverter (MTDP/MTDN).
  Stepping transients of 40 codes, one a period (commit 19e6904): steps 3.7 to 11.4 ps at ss and 4.7 to 13.3 ps at
  tt, the boundaries 15 -> 16 and 31 -> 32 among them. The line still locks at ss with the extra gates (vctrl 1.09 V).
