# rotator_monotonic, attempt 2

- Design: commit cf6908e (schematic): as attempt 1, with the output latch set and reset by short pulses at the
  rising edges of the sharpened interpolator nodes (x, four gates on, inverted), the arbiter's stack nodes on
  their own nets.
- Run: `python3 benches/rotator.py --corner ss` (and `--corner tt`) by hand (schematic rotator and clkbuf), 561 CPU-s.
- Figures at ss: largest step 144.7 ps, smallest -114.4 ps, narrowest pulse 318.6 ps while stepping; spacing
  368.8 to 605.6 ps; duty at the clkbufs 44.8 to 64.8 %; 2.44 mW; -13.3 ps per 10 mV. The loop rested 10 to 12 ps
  late (a4 against b0) in the last 100 ns of the 1 us power-up run, so no lock time.
- Same run at tt (647 CPU-s): largest step 29.0 ps, smallest -40.1 ps, narrowest pulse 382.6 ps; spacing 407.4 to
  524.9 ps; duty 47.9 to 59.0 %; 2.67 mW; -3.5 ps per 10 mV; the loop 4 to 10 ps late at the end, no lock time.
- Seen: the delay climbs about 7.8 ps a code, but single codes fall far off it (18, 24, 34, 56, 82, 88, 98, 120:
  w = 2 or 8 in a segment): each code is measured on its first edge, and at ss the register's update of the
  binary units (and of the muxes at w = 8) lands inside the interpolation window of that edge.
- Next: thermometer-coded units (one unit changes a step) or the code applied on the falling edge of ck0r, so
  that no unit switches while x0 or x1 is moving; the phase detector's remaining 10 to 40 ps offset.
