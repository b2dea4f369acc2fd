# rotator: code update inside the next interpolation window

- Failed: with the code register on ck0r and minimum-size select drivers, single codes fell 50 to 145 ps off the
  line at ss (codes 16, 24, 32, 56, ...: the steps 0111 -> 1000 and 15 -> 0 of a segment), 30 to 40 ps at tt (bench
  rotator by hand, commit cf6908e).
- Cause: two delays in a row. ck0r rises some 420 ps after x0's crossing at ss (the edge-pulse latch), and the
  select lines followed ck0r by 155 ps (the 1 unit) to 430 ps (w3 and then w3b: a minimum inverter on 16 gates of
  8 units each, and w3b a second minimum inverter behind it). The last select lines settled about 850 ps after
  x0's crossing, inside the window in which the next two taps fall and x0 integrates its next edge (from about
  800 ps on at ss). In 15 ns debug transients at ss the 23 -> 24 step was -113 / +143 ps with this timing.
- Fix: the register clocked by xc0, x0 buffered (its crossing, not ck0r's): the code lands 250 to 570 ps after the
  crossing, a whole interpolation window before the next; w driven by a 2x inverter from the flip-flop and wb by a
  3x inverter behind a minimum one, so that w3 and w3b settle together. Same debug transients at ss: 23 -> 24
  +11 ps. The bench's pins now change a quarter period after an output edge, so that they lead x0's crossing.
- Left: the whole bench by hand (commit b23be73) gave steps of -44.0 to 29.9 ps at ss, all at segment boundaries
  (15 -> 16, a mux change and the fixed unit moving), but -92.3 to 95.7 ps at tt, again at the boundaries. A 38 ns
  debug transient at tt (same commit) with the taps probed: when the first mux level's select me0 changed at the
  15 -> 16 step, the taps a0, a1, b0 and b1 moved 40 to 55 ps earlier and stayed there to the end of the run (a2, a3, b2, b3 within
  7 ps). The pass-gate mux hangs the mux node and the next level on the selected taps only, so the starved
  stages' loads, and so the tap spacing, change with the code. Fix to make: an inverter per tap before the mux,
  so that every tap carries the same load at every code. See the note on the mux loads.
- Then (commit 19e6904): with the tap inverters the boundary steps held, and what was left of the timing showed on
  x1: the code landed 296 to 391 ps after x0's crossing at ss, inside x1's window, and moved x1 by up to 52 ps.
  x0's clock buffers (4x) and the TSPC's last stages and drivers were made faster (xc0 96 to 101 ps after the
  crossing at tt, 125 to 129 at ss), and x1's units got their own register on x1's crossing (see the note on
  select skew): each interpolator's selects now change in its own quiet window (stepping runs at tt and ss).
