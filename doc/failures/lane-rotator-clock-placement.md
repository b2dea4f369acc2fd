# lane: rotator code placed by ck0r, slicers sampling 38 ps late

- Failed: the first lane run at tt with the rotator placed in the clock path by hand (signoff sim of bench lane, schematic with the
  CTLE extracted) chose pcode 124 so that ck0r's rising edge fell where the old clock source's edge was (the clock
  delay of the slicer block run less its clock-to-sample delay of 83.5 ps). Every row was met (0 errors in 272
  bits, eye 109.2 mV, agreement 4.0 %, 0 errors in the ccode step run), but sample_instant_error_ps was 38.1 and
  eye_centre_offset_ps -29.0: the slicers sampled 38 ps after the model's phase.
- Cause: two parts. The clkbuf behind the rotator's output latch took about 113 ps from ck0r to ck0b in the lane
  deck (pin to ck0b 755 ps, pin to ck0r 642 ps), against the 83.5 ps from the 50 ohm source with 50 ps edges that
  the slicer block run measured: about 30 ps more. And the code from the delay at code 0 and the nominal step of
  7.8125 ps missed by one step at code 124 (the held run measured 7.88 ps a code from code 0): 7.8 ps.
- Fix: the rotator block run measures the delay of the clkbuf output (loaded with the rotator bench's 110 fF), not
  of ck0r, against the pins' source, and places it at the slicers' clock instant of the slicer block run (START plus
  the model's phase). Where the held run at the chosen code misses by more than half a step, a third held run at the
  code the miss points to, and the nearer of the two is kept.
- Then: the same run with the fix chose pcode 119 (held residual 1.0 ps); sample_instant_error_ps -4.8, eye
  108.53 mV and 396 ps, agreement 3.36 %, 0 errors in the PRBS7 and the ccode step runs.
