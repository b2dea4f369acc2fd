# rotator: missing output edges at ff

- Failed: bench rotator by hand at ff (commit b2be09b): in the 1 us power-up run ck0r crossed vdd/2 only 497
  times (about a quarter of its edges) while vctrl settled near 1.00 V and the detector's error stayed within
  -4.9 to 20.2 ps over the last 100 ns; the bench stopped with "no output edge after 998.500 ns" (no figures).
- Cause: not yet found. The output latch is set and reset by pulses as wide as four fast gates; at ff they are
  the shortest, and a latch that misses a set or a reset drops ck0r's edges. Not yet run at ff before this
  commit, so the register's new clock buffer on xb0 is not ruled out either.
- Fix: not yet made; probe sb, rb, lq and lqb in a short transient at ff first.
