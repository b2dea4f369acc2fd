# lane: the rotator started at its code from the operating point never toggled

- Failed: the rotator's held run at ss (the lane bench's rotator placement, by hand: code 92 held from t = 0, vctrl
  by .ic at the locked 1.0265 V) gave no ck0b edge in its 8 ns: ck0b stayed at 0 V and ck180b at vdd for the whole
  run. The lock run before it, at code 0 from its operating point, toggled and locked.
- Cause: not found in full. The code register (TSPC flip-flops on x0's crossing) and the mux selects take some
  state at the operating point, where no clock has run; with code 92 on the pins that state gave an x0 that never
  crossed, so the register that would have mended it was never clocked. At code 0 the lane's held runs toggled at
  every corner, but code 0 was no cure either: from its operating point at tt the loop was also seen dead (vctrl
  0.061 V, no ck0b edge in 1.4 us), and a supply ramp with the clock running stuck at ss, -40 C, 1.71 V
  (rotator-start-dead-loop.md, rotator-start-tap-swing.md).
- Fix: pcode is 0 at the operating point, the logic's reset value, and moves to the placed code 0.2 ns in,
  before the pins' first edge (PCODE_AT in whipcord/blocks.py, in the held runs and the lane deck). The same held
  run at ss then toggled from its first edge: code 92 777.5 ps, code 91 769.97 ps against a target of 770 ps.
- Since the start-up repair the operating point holds the rotator (its watchdogs read no clock), so the
  registers sit at code 0 there whatever the pins say, and the first x0 crossing loads the pins' code. Bench
  rotator_relock starts every case with pcode 0; a start with another code on the pins is not run.
- The held runs and the lane deck start locked with the hold released by .ic, so there the .ic also sets the
  registers' last stages to code 0 (lane-rotator-locked-start-registers.md): those are dynamic TSPC nodes that
  float at the operating point, which fits what was seen here, though code 92 from t = 0 was not run again.
