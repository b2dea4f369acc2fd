# bias: Banba amplifier loop, level shift and phase margin

- Failed: after a pd cycle at ff (1.89 V, -40 C) the bandgap did not settle: ib_dac0 swung 1.5 to 31 uA with a
  period near 45 ns and `ok` toggled; the ramp start-up at the same corner was clean (benches/bias_tb.sp).
- Cause: 20 Ru in series above each core node lifted the NMOS pair's input by 0.22 V for tail headroom at 125 C.
  The shift adds the same impedance to both sides, so the direct (positive) path through the A input grows against
  the negative path through the B input and the mirror pole; the differential loop had 8 to 15 deg of phase margin
  with 200 fF on pbg. With the input lifted, a large overshoot also pushes the pair into triode (vap above pbg + Vt).
- Fix: no level shift; pair W=20 L=1 in weak inversion, tail and nbg mirror W=8; 2.5 pF on pbg.
  Loop broken at the amplifier inputs: 44.5 to 71 dB, unity gain 2.3 to 12 MHz, phase margin 70 to 84 deg
  (tt, ss, ff at -40, 27, 125 C). The tail enters triode at ss 125 C (about 50 mV); the current moves by -0.4 %.
