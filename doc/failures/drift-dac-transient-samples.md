# drift: DAC table from a transient read off by 4 % of a step

- Failed: the DAC table taken from one transient (codes stepped every 500 ns, each read 2 ns before the
  next step) read 145 to 196 uV above the DC sweep at every code but each DAC's last, about 4 % of a
  4 mV step (tt, by hand).
- Cause: the code came from a B source with pwl(time, ...), which sets no breakpoints. With a 10 ns
  largest step the simulator stepped over each code change, and the measure at 2 ns before it
  interpolated between a time point of the settled code and one already moving to the next. The last
  code has no next step, and read right.
- Fix: the code from a PWL voltage source, whose breakpoints put time points at every step. The table
  then agrees with the DC sweep within 0.5 uV at tt and 4.1 uV at ss at every code, and the DC block run
  takes about 40 s in place of 107 s at tt (the sweep's gmin stepping at each of its 22 points took 90 s).
  The model bench at tt (signoff sim, extracted CTLE) printed the same figures as before but for the outer
  slicers' reach margin, 137.47 mV against 137.48, in 4.5 CPU-minutes against 5.2.
