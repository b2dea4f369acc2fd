# drift_errors, attempt 3

- Design: the rotator of commit b3cc206 with a faster path outside the loop. (a) The mux buffers (MBP/MBN)
  three times as wide, the pass gates of both mux levels and the tap inverters with their dummies twice;
  (b) as (a) and also MO1, the set and reset inverters, the pulse NANDs and the latch twice as wide, MO3
  twice and MO2 one and a half times. A copy of the schematic's netlist edited by a script, not the schematic.
- Run: the lock run of attempts 1 and 2, pcode 0, by hand at the ramp's ends at tt and ss; 28 to 82 CPU-s each.
- Figures (cold end to hot end, tt): (a) ck0r 542.1 to 398.0 ps (-144.1), ck0b -156.1; (b) ck0r 474.3 to
  344.8 ps (-129.5), ck0b -139.5; the schematic 667.1 to 522.2 ps (-144.9), ck0b -157.0. At ss, -40 C,
  1.71 V both lose the lock: vctrl at 1.688 V, a4 14.3 ps before b0 (the taps' doubled inverters load the
  line past its fast end); at 125 C 1.89 V ck0r 510.4 and 440.0 ps.
- Seen: 193 ps less delay for 15 ps less drift: the drift does not follow the path's delay. The schematic's
  node crossings at ss (cold end to hot end) put it in three places: the interpolator's step from the mux
  buffer's edge to x0's crossing -74.9 ps (183.7 to 108.8: the mixing node's slow edge through full-rail
  units), the chain from x0 to ck0r -80.4 ps, the tap inverter, pass gates and buffer -54.1 ps, the locked
  tap +13.1 ps; -196.3 in all.
- Next: the interpolator's mixing slope and the output chain held by a loop against the line (a replica of
  the path from one tap compared with a later tap, its control on the path's current or supply). Its range
  must cover the path's spread over process (ck0r 414.1 ps at ff, 125 C, 1.89 V to 852.1 ps at ss, -40 C,
  1.71 V), or its target be chosen at start-up; not built.
- Row figure: not met; no attempt is better than the schematic at every corner, so the schematic stands.
