# rotator: proportional detector's dead zone on slow taps

- Failed: three-input NAND detectors on the taps themselves left the loop stuck 92 ps early at tt and 37 ps
  early at ss: vctrl no longer moved.
- Cause: the starved taps cross in about 100 ps, so an overlap of tens of ps never takes the NAND's output
  through its threshold: the pump sees no pulse.
- Fix: the four detector inputs sharpened by two small inverters each; what remains of the dead zone is covered
  by the sampled bang-bang pump.
