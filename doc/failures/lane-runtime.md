# lane: run time of the transistor deck

- Failed: the first tt lane deck took 696 s for a 22 ns pulse run and about 1.5 CPU-hours projected for the
  PRBS7 run, against 10 CPU-minutes for the whole bench.
- Cause: about 1,100 BSIM4 devices at some 16 us each per Newton iteration, and a time step cut at every
  breakpoint of the PULSE clocks and the TX's PWL (twelve a nanosecond).
- Fix: KLU with device bypass (1.4 times faster), clocks as tanh square waves and the TX PWL as a function of a
  B source, neither of which sets breakpoints (a further 1.6 times), the pulse run with the clocks held low, and
  sixteen compared words. The tt lane now takes about 600 CPU-seconds, of which the PRBS7 run is 480.
