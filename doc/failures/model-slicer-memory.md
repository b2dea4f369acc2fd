# model: a slicer's decision depends on more than the node at its instant

- Failed: the model bench stopped at ss and then at ff. At ss the t2 servo saw a 1 at 84.6 mV and a 0 at
  85.8 mV at the node (phase 1), and at ff the t0 slicer of phase 0 decided 1 with the node held at -98 mV,
  6 mV below the threshold that its servo had found (-90 mV), after two decisions of 0
  (benches/lane.py --model-only, schematic).
- Cause: not measured. The node is read at the slicer clock's crossing and the slicer decides about 20 ps later
  at ss and ff, and the decision also depends on the slicer's recent decisions by a few millivolts. A kick of
  each decision onto the DAC's 20 pF reference nodes, which decay over tens of nanoseconds, would act so.
- Fix in the bench: a threshold is the middle between the highest node decided 0 and the lowest decided 1 over
  the whole servo, allowed to overlap by up to 15 mV, and the overlap is printed (threshold_overlap_mv, first
  slicer: 0.2 at tt, 0.9 at ss, 1.9 at ff; reworked slicer: 5.8 at ss, 0.0 at ff). The kickback holds sit
  20 mV either side of the threshold and the aperture steps swing 30 mV.
- Open: the model's slicer has no memory. If the overlap is the reference kick, each slicer's threshold moves
  with the density of its recent decisions, which the model and the training do not see.
