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
- Then: with the pulsed latch, ck0r rose one gate after its set pulse (lq) and fell two gates after its reset
  pulse (lqb, then lq): high 548 ps at tt and 565 ps at ss (bench rotator by hand, commit of the tap inverters),
  so its low pulse, not its high one, set the narrowest pulse. Fix: the latch's NMOS at W = 2 and the output
  drivers skewed (MO3 2.4/0.8, MO2 3.5/2.4); 3/0.6 and 3/3 overshot to 443 ps at tt. Stepping transients of 40
  codes (commit 19e6904): ck0r high 481 to 489 ps at tt and 484 to 488 ps at ss.
