# rotator: output duty cycle from the interpolator's slow node

- Failed: ck0r taken from the interpolator node x0 through two inverters had 42.5 % duty at tt and 36 % at ss
  (clkbuf output 41.7 % and 35.0 %), against 50 +- 5 % at the slicers.
- Cause: x0 rises and falls slowly (it integrates the unit currents), and the first inverter's threshold is not at
  vdd/2, so the two edges move apart by the slope; the taps' own duty adds to it.
- Fix: ck0r rises on x0's rising edge and falls on x1's (the code + 64 interpolator, 500 ps later), through a
  NAND set-reset latch set by x0.~x1 and reset by x1.~x0; ck180r is the latch's other output.
