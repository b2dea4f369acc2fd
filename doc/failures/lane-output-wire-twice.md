# Lane: the CTLE's output wire was counted twice

- Failed: moving the CTLE's own output wire estimate (Cw1/Cw2, 30 fF a side, "about 150 um of met2 to six slicers") out
  of the drawn block and into the level above put it beside the level's own estimate for the same route (cwoutp/cwoutn,
  15 fF, "about 150 um to the two slicer groups"): 45 fF a side in the lane, 30 fF in the CTLE-alone boost bench.
- Cause: the route from the CTLE's outputs to the slicers had been estimated once inside the CTLE and once in the level.
- Fix: one estimate, 30 fF a side (Cwctlep/Cwctlen) in spice/whipcord_rx.spice and in every bench deck that builds the
  CTLE and its slicers (benches/lane.py, slicer.py, slicer_tb.sp, ctle_ac.sp, ctlecal.py, ctle_boost.sp).
- Also in benches/ctlecal.py's ac deck, whose 105 fF load a side already held 15 fF of the level's wire beside the six
  slicers' 90 fF: now 90 fF and the one 30 fF wire estimate.
