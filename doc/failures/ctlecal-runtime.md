# ctlecal: 3.5 CPU-minutes for one calibration

- Failed: bias, replica and the calibration RTL took 200 s of CPU to cal_done (3.84 us) with a 0.1 ns step, against 1.5 min.
- Cause: the step size was not the limit (0.5 ns and 2 ns gave 100 s). The bias block alone (248 resistor subcircuits and
  the bandgap) cost two thirds of the time, and the bench clock's analog edges, 64 breakpoints a frame, most of the rest.
- Fix: the logic's clock is a digital oscillator (d_osc at 125 MHz): it reaches no analog node. The run stops on cal_done.
  A corner now takes 60 to 80 s of CPU (two decks: calibration, then the CTLE's ac at three codes).
