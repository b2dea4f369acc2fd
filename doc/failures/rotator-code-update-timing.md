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
  (15 -> 16, a mux change and the fixed unit moving), but -92.3 to 95.7 ps at tt, again at the boundaries: there
  the update lands earlier, under x1's interpolation window (x1 crosses about 500 ps after x0), and a debug
  transient showed the unchanged O tap's edge 80 ps early in the period of a 15 -> 16 change. Likely cause, not
  yet checked: the pass-gate mux on the starved tap nodes kicks the delay line when it switches; fix to try:
  a buffer per tap before the mux.
