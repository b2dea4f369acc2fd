# ctlecal: a larger time step reversed Icarus's time at the logic's edges

- Failed: with the calibration run's largest step at 1 ns in place of 0.2 ns (by hand, `python3 benches/ctlecal.py
  --corner tt --temp -40` and `--corner ss --temp 125`, extracted CTLE), both runs stopped on "Error: time reversal
  (3.43999e-07->3.43853056e-07) in Icarus Shim VPI!" and the like, 2 to 9 of them a run, each at a rising clk125
  edge whose outputs change (chg falling, rcode stepping).
- Cause: d_cosim runs Icarus forward only after an analog step has converged, up to the step's end. When an output
  changes more than its 100 ps delay before that end, it cuts the step back to the output's time plus 33 ps; when
  ngspice then rejects the shorter step on its truncation error and tries a shorter one still, it asks Icarus for a
  time before the edge that Icarus has already run. The longer the steps that span an edge, the more often.
- First fix, not enough: breakpoints from a triangle `pulse` source 20 ps after each edge. The reversals stayed: a
  pulse source sets its breakpoints in its first period only (a small deck at 1 ns steps: points at 0.02 and
  4.02 ns, none at 8.02 ns or later).
- Fix: a sawtooth `pwl(...) r=20p` whose corners come 20 ps after every rising edge (the small deck: a point at
  every 8k + 0.02 ns). Every step that holds an edge ends within 20 ps of it, inside d_cosim's delay, so the outputs
  go out without cutting the step back. At 1 ns and at 2 ns steps no run of either bench has shown a reversal since;
  at 2 ns the calibration at tt -40 C took 45,331 Newton iterations against 76,124 at 0.2 ns, with the same
  decisions, codes and printed figures.
