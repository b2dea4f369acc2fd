# replica: a phantom 18 uA in the dummy switch

- Failed: the steering dummy switch, gate at 0 V, appeared to carry 18 uA decaying over 3 ns after chg
  rose, and Ic into C1 seemed to ramp from 95 to 105 uA.
- Cause: trapezoidal integration ringing: the switch current alternated sign every time step (+-16 uA)
  with a step limit of 50 ps. The device's own channel current was zero.
- Fix: `.option method=gear` in the replica benches; Ic then reads a flat 106 uA, and the code scan is
  unchanged within 0.2 mV.
