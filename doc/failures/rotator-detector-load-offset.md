# rotator: the loop resting off lock by the detector taps' loads

- Failed: bench rotator by hand (commit of the tap inverters and the matched pump, the unstarved dummy inverter
  MDP on a4 and b4): the detector's error, a4 against b0 at vdd/2, dithered between -8.2 and -0.7 ps at tt and
  -6.4 and -3.3 ps at ss in lock: a4 about 4.5 ps early at both corners, so no lock time within 4 ps.
- Cause: a4 drove an unstarved inverter as its stand-in for a next stage, b0 the real starved stage b1; the two
  loads differ in gate charge and Miller swing, so a4's edge and b0's cross the buffers' threshold differently.
- Fix: a fifth starved stage on each rail (a5, b5, with their keepers), the old dummy now loading a5 and b5, so
  that a4 and b0 carry the same devices.
