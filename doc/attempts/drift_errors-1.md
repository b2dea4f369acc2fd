# drift_errors, attempt 1

- Design: the rotator of commit b3cc206 with its delay outside the loop current-limited from the line's own bias,
  so that each gate's delay would follow the locked stage's. Every output-path device whose source sits on vdd
  or vss (tap inverters, mux buffers, the interpolator units' input devices, MO1, the set and reset inverters,
  the pulse NANDs, the latch, MO3, MO2: 92 devices) took a starving device in series at its source, L = 0.3,
  W a fixed ratio of its own, gate vp (PMOS) or vn (NMOS); then the interpolator units alone (40 devices). A
  copy of the schematic's netlist edited by a script, not the schematic.
- Run: a lock run of the rotator with its clkbufs and 110 fF behind each (the deck of
  `whipcord.blocks.rotator_lock`), pcode 0, by hand, the mean delay of the pins' ck0 to ck0b and ck0r over
  the last 10 ns; 63 to 111 CPU-s each.
- Figures: whole path, ratio 3 (the line's own starver to inverter ratio): no ck0b edge at tt, 27 C, 1.71 V.
  Ratio 6: ck0b 1160.5 ps at 1.71 V and 1000.4 ps at 1.89 V (tt, 27 C), -160.1 ps over 180 mV, against
  770.0 and 618.9 ps (-151.1) for the schematic. Units alone, ratio 4: ck0r 822.3 ps at -40 C 1.71 V and
  657.7 ps at 125 C 1.89 V (tt), -164.6 ps against -144.9 for the schematic; at ss, -40 C, 1.71 V no ck0b
  edge at ratio 2 or 4.
- Seen: the line's locked vctrl hardly moves with the supply (1.070 V at 1.71 V, 1.051 V at 1.89 V, tt,
  27 C), so its starving current is about constant; a starved gate's C V / I then grows with the supply
  while the unstarved part shrinks, and at cold the starved units are slower still. The line's stage is not a
  C V / I element that other gates can copy: the loop holds its delay through its own mix of the two.
- Next: a supply for the path that does not follow vdd (attempt 2).
- Row figure: not met (worse than the schematic's drift).
