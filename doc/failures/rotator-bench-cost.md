# rotator bench: its CPU not halved by a coarser schedule

- Failed: bench rotator takes 678 CPU-s at tt and 931 at ff (signoff sim, commit 4dd9e7f) against about 4 CPU-minutes a
  corner; a coarser schedule was to halve it with every figure kept.
- Cause: the simulated time is the cost, about 0.8 CPU-s a nanosecond at tt (1.2 at ff), and most of it is needed: the
  loop slews vctrl from the rail at about 2 mV/ns and reaches lock 527 ns in at tt, and the sweep needs its 256 periods.
  The steps per nanosecond are set by the edges as much as by the largest step: at 100 ps the power-up run took 309 CPU-s
  for 590 ns against 462 at 25 ps. vctrl's path is the same to 0.1 mV at 100 ps through the slew, but the edges are not:
  the detector's error swings -6.4 to 8.7 ps (+-3.9 ps at 25 ps), so the half-code-step lock test fails, and the delay
  at code 0 moves 13 ps. reltol 1e-2 leaves the loop short of lock at 100 ps (vctrl 1.0088 V, errors to 32 ps) and saves
  7 % at 25 ps. The sweep at 50 ps gives steps of -8.4 to 23.4 ps (1.0 to 14.7 ps at 25 ps) for 9 % less. A coarse
  power-up (100 ps) to the quiet test, with the lock judged over 50 ns of a 25 ps settle at code 0 before the sweep,
  saved 16 % at tt (569 CPU-s) but its lock test read 4.2 ps against 4 (the dither at tt sits at the tolerance), and at
  ff the 100 ps power-up ran slower than the 25 ps one.
- Fix: none that keeps every figure. The bench keeps its 25 ps schedule; the held-code run at vdd is now the sweep's own
  first 8 ns (the same run up to the first code change), which saves one 8 ns run. The aim stays pending: it needs less
  simulated time (a power-up from nearer the lock, or one sweep direction), which changes what the bench shows.
