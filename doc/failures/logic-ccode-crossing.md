# logic: ccode moved back and forth at a code crossing

- Failed: on a balance ramp from 14.6 to 18.4 over 10^4 decisions with 1 mV rms comparator noise
  (case balance_ramp_14_6_to_18_4), ccode changed 8 times and moved down twice, against 4 crossings.
- Cause: ccode followed the dither pair after two reversals at a new pair. While the balance sits within about
  0.1 code of an integer, the comparator at that code answers at random, reversals fall at both pairs in turn,
  and two in a row at the other pair come often.
- Fix: reversals at the held pair count down the candidate's tally and ccode moves at a net 8 reversals at the
  new pair (CONFIRM = 8). The ramp now gives 4 changes, one a crossing, and the balance at 15.4 none; a real move
  of one code reaches ccode after about 16 windows (8 us).
