# model and lane: run time at a corner

- Measured (schematic, one thread): the model bench takes about 3 CPU-minutes at tt (replica 19 s, DACs and
  static transfer 22 s, pulse 20 s for one CTLE code, slicers about 90 s, eye centre 10 s, the RTL's training
  12 s; signoff's own run of bench model at ss took 2.9 minutes). The lane took 12.3 CPU-minutes at tt alone,
  of which the transistor PRBS7 run was 9.3 minutes, and 14.2 (tt) and 14.6 (ss) minutes with the two corners
  running side by side on the shared machine. The aims are 3 and about 10 minutes.
- First cut: the slicer run at a 5 ps largest step took 131 s and the DC sweeps 252 s (see
  model-bias-dc-sweep.md).
- Fixes so far: the slicer run at a 10 ps largest step (thresholds within 0.7 mV of the 5 ps run at tt), a
  successive-approximation servo in place of bisection runs, one pulse code unless the balance lies within
  0.1 of a whole code, the DAC table shared among the six DACs, the static transfer from a ramp.
- Open: the lane's PRBS7 deck (152 symbols at 5 ps) alone is close to the 10 minutes.
