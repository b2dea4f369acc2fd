# rotator: proportional detector's dead zone and offset

- Failed: three-input NAND detectors (dn = a4.a0.a2, up = b0.b4.a2) on a strong pump, for fast acquisition beside
  the bang-bang pump, left the loop 92 ps early at tt and 37 ps early at ss on the raw taps; with the inputs
  sharpened by two inverters each and the sampled bang-bang pump beside it, the loop still rested 22 to 30 ps
  late at tt and passed through lock to 45 ps late at ss (power-up runs of 500 ns).
- Cause: the starved taps cross in about 100 ps, so overlaps of tens of ps never take a NAND through its
  threshold; the narrow pulses that do pass are not matched between the two pumps, and the net charge of the two
  detectors balanced away from zero error.
- Fix: the proportional detector and its pump removed; the sampled bang-bang pump alone, at about 10 uA.
