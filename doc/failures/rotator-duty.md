# rotator: output duty cycle from the interpolator's slow node

- Failed: ck0r taken from the interpolator node x0 through two inverters had 42.5 % duty at tt and 36 % at ss
  (clkbuf output 41.7 % and 35.0 %), against 50 +- 5 % at the slicers.
- Cause: x0 rises and falls slowly (it integrates the unit currents), and the first inverter's threshold is not at
  vdd/2, so the two edges move apart by the slope; the taps' own duty adds to it.
- Fix: ck0r rises on x0's rising edge and falls on x1's (the code + 64 interpolator, 500 ps later), through a
  NAND set-reset latch set by x0.~x1 and reset by x1.~x0; ck180r is the latch's other output.
- Then: a latch set by x0.~x1 misses its set whenever x0 and x1 overlap (the interpolated nodes run above 50 %
  duty at some codes): at tt ck0r reached 99.6 % duty and an 89.5 ps pulse while stepping (bench rotator by hand,
  commit f26bd34). The latch is now set and reset by short pulses at the rising edges of x0 and x1 (x inverted and
  delayed three gates into each NAND).
