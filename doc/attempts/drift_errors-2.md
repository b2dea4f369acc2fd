# drift_errors, attempt 2

- Design: the rotator of commit b3cc206 on a supply that does not follow vdd, the stand-in for a regulator: the
  rotator's vdd pin (and pd's high level) on an ideal source of 1.55 or 1.62 V, the clkbufs, their loads and
  the pins' clock on the ramp's supply. Not a product circuit: it asks what a regulator would leave.
- Run: the lock run of attempt 1 (the deck of `whipcord.blocks.rotator_lock`), pcode 0, by hand at the ramp's
  ends (-40 C 1.71 V and 125 C 1.89 V) for tt, ss and ff; 32 to 95 CPU-s each.
- Figures (ck0r, then ck0b after the clkbuf on the ramp's supply; cold end to hot end):
  tt at 1.55 V 894.0 to 774.0 ps (-120.0), ck0b -113.9; at 1.62 V 778.3 to 704.7 ps (-73.6), ck0b -65.5.
  ff at 1.55 V 687.1 to 613.0 ps (-74.1), ck0b -63.0; at 1.62 V 608.4 to 560.9 ps (-47.5), ck0b -36.3.
  ss at -40 C: at 1.55 and 1.62 V vctrl stays at its preset (1.528 and 1.598 V) and ck0r never toggles; at 125 C
  ck0r 1018.3 and 895.3 ps. The schematic on the ramp's supply: -144.9 (tt), -196.3 (ss), -113.3 ps (ff).
- Seen: below about 1.7 V the path is faster when hot, so a fixed supply leaves 47.5 to 120.0 ps of ck0r's
  drift to temperature, more the lower the supply. At -40 C a 70 mV higher supply takes 1.65 ps a mV off the
  path at tt and 1.12 at ff: a regulator would need a reference that falls about 0.27 mV per kelvin
  (44 mV over the ramp's 165 K at tt, 42 mV at ff), from a bandgap the rotator does not have, and its drop-out
  at 1.71 V leaves no room for the line, which at ss, -40 C must stay on vdd to lock.
- Next: a faster path, on the idea that the drift follows the path's delay (attempt 3).
- Row figure: not built; the stand-in halves the drift at tt and ff at 1.62 V and loses the lock at ss.
