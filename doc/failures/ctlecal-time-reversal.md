# ctlecal: time reversal in the Icarus shim

- Failed: in the first sign-off run, ctlecal at tt 125 C and ss -40 C stopped with "Error: time reversal
  (2.24e-07->2.2396e-07) in Icarus Shim VPI!" at 224 ns (build/signoff/whipcord/spec/ctlecal of that run). The
  same message had stood in every hand run at those two points, unread, because the bench then checked only
  ngspice's standard output.
- Cause: with 0.5 ns steps, ngspice rejected the step that ended on a clk125 edge after d_cosim had already run
  Icarus to that edge, and asked again for a time 36 ps earlier. Icarus cannot go back.
- Fix: the bench reads standard error too (every bench of whipcord/ngspice.py does), and the calibration run takes
  0.2 ns steps at most: no reversal at either point, 2.0 CPU-minutes a run instead of 1.3
  (build/run/integ/cosim, both decks rerun by hand).
- Again: with the unit-decoded replica and its estimated loads, ctlecal at tt, -40 C stopped at the same 224 ns
  with 0.2 ns steps (`signoff sim signoff/whipcord.toml ctlecal --corner tt`). Fix: 0.1 ns steps at most; the by-hand
  rerun at tt, -40 C (`python3 benches/ctlecal.py --corner tt --temp -40`) gave no reversal, at 4.6 CPU-minutes.
- Again, on a trial of 0.5 ns steps to halve the bench's CPU: at tt -40 C the run took 104 s of CPU for the
  calibration against 197 s at 0.2 ns, with the same decisions, codes and printed figures (Vc within 0.08 mV at
  every decision); at ss 125 C (`signoff sim signoff/whipcord.toml ctlecal --corner ss --at temp=125`) it stopped
  with the same time reversal at 224 ns. The step stays at 0.2 ns.
- Since: the reversal's mechanism found (d_cosim cutting a step back across an edge it has run) and removed by a
  breakpoint 20 ps after every rising clock edge; the step is now 2 ns (failure note: a larger time step reversed
  Icarus's time at the logic's edges).
