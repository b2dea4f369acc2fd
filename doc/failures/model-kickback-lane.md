# model: kickback against the lane's own waveform (open)

- Failed: at tt the block runs give each slicer's kickback at the other phase's instant as -0.20, -0.02 and
  +0.06 mV between its decisions (t0, t1, t2), -0.17 mV for all three, and a direct run of the same front end
  with the phase-0 slicers forced to 0 and then to 1 (codes 127 and 0, 100 mV at the node) moves the node by
  +0.05 to +0.43 mV at the phase-1 instants. The lane's PRBS7 waveform at tt (benches/lane.py, 142 instants),
  less the model without kickback, regressed on the symbols around each instant, shows -2.3 +- 0.5 mV
  against the other phase's decision of the symbol before. tests/test_model.py keeps the comparison as an
  expected failure.
- Cause: not found. In that run t0 and t2 sat at code 64 (training failed on the slicers' reach), so all three
  decisions of a phase equal the sign of the symbol and the step cannot be told from a previous-symbol ISI
  that is not linear in the level. The residual around the instants also shows the lane's transitions 10 to
  25 ps later than the model's (quiet-state pulse), so the model's pulse shape is part of it.
- At ss, on trained codes (33, 64, 94) with the reworked slicer, the same regression gives -1.7 +- 0.4 mV
  against the block runs' +0.5 mV (build/run/lane-ss). With the decisions a thermometer of the symbol, the
  three slicers' steps cannot be told from any function of the symbol before, so this run cannot separate
  them either.
- Effect: the smallest inner eye agreed within 0.1 % in that run (each eye within 4.4 %), and within 0.04 % in the
  tt lane on trained codes with the reworked slicer (build/run/lane-tt2, each eye within 1.3 %). A step of
  2 mV is 2 % of the eye. tests/cases/lane_tt_kick.json keeps the first run's numbers.
- Next: a lane run with one phase's codes at 0 and then at 127 measures the step directly.
