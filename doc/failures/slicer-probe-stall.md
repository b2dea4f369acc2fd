# slicer bench: a flip-point search stalled on one side

- Failed: with the probe placement moved to `next_probe` (whipcord/slicer.py), stepping from the probe of smallest
  latch differential, the nominal run at ff, seed 3 (by hand, `benches/slicer.py --corner ff --seed 3`) stopped
  with "no flip point for t0 after 8 probes": t0's first probe read +28.7 mV at -161.8 mV and its second +57.0 mV
  at -157.0 mV, higher although the input was higher, so both sat on one side; every later probe stepped again
  from the first one to the same input (-158.7 mV) until the eight were spent.
- Cause: the first probe of a run is the first clock edge after the operating point, in which the three output
  latches sit at mid-rail (q about 0.8 V in the operating point at tt and ff, seed 1: gmin stepping does not keep
  the deck's nodesets); here its differential fell off the line of the later probes. The earlier placement
  stepped on from the last probe and got past it.
- Fix: on one side `next_probe` steps on from the last probe (the secant of the last two where it falls with
  the input, else the gain), so each probe moves on; a test holds a rising differential that must not stall.
  The same sample then found t0 at -152.82 mV in 5 probes (-152.88 mV before the placement changed).
