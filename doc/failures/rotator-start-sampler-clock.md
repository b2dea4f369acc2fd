# rotator: the detector's sampler clocked from the incoming clock reads the fast line wrongly

- Failed: bench rotator_relock at ff (by hand), the supply's ramp with the clock running, with the sampler (MT1
  to MT9) clocked by ck0 through two inverters instead of the line's tap b2: the acquisition latch was cleared by
  the detector's first decision, 0.25 ns after the hold's release, and the loop stayed at the rail (vctrl 1.889 V,
  a4 229 ps ahead of b0) for the whole run.
- Cause: the NAND arbiter holds its decision only while both s4 and t0 are high; when the earlier input falls,
  q1 returns high. With the line at its fast end at ff, a4 rose about 380 ps and b0 about 610 ps after ck0's
  falling edge and a4 fell again before ck0's next rise, so the sampler took q1 after the decision had gone and
  read up. b2 lies two stages after b0, so a sampler on b2 always falls inside the arbiter's window, wherever the
  line's speed puts it.
- Fix: the sampler stays on b2; a line that passes no edge is caught by a second watchdog on b2 (okl), which
  raises the hold as the loss of the clock does.
