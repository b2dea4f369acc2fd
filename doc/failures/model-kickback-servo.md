# model: kickback read from the threshold servo

- Failed: the first slicer run read each slicer's kickback from the servo's last cycles, regressing the node at
  the other phase's instants on the decisions before them: -0.8 mV a decision at tt, with a 0.65 mV rms fit
  residual, three times what the slicer's own bench reports.
- Cause: the servo moves the pad drive in the direction of each decision, so the CTLE's response to its steps
  (peaking over the static transfer) correlates with the decisions it is meant to separate.
- Fix: after each servo the drive is held 4 mV (at the node) below and then above the threshold for 1.5 ns each,
  with no servo action (now 20 mV for 2 ns each, beyond the slicers' memory). The held slicers decide 0 and then 1 on a settled node, and the difference of the node
  less the static transfer at the other phase's instants is their kickback (-0.2 to +0.06 mV at tt).
