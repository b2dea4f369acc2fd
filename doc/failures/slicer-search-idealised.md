# slicer: the threshold search was idealised

- Failed: row threshold_error measured thresholds at a few codes, fitted a line through them and found the error-free
  window on that line against synthetic clouds (design review, finding R6-3). The window moved with any offset and
  its edges were never simulated, so DAC non-linearity, slicer memory and the kick at the edges never entered; the
  row could fail only for a non-linearity above about 7 mV.
- Fix: bench slicer runs the training logic's step 4 on one phase's transistor slicers and DACs with the sample's
  mismatch: t1 with t0 and t2 held at 64, then t2 with t0 at 0, then t0 with t2 at 127. Each code near a predicted
  edge is decided by simulation (one clock on the far symbol on the other side, then one on the cloud edge; the Gray
  output compared with the reference symbol's bit), the code is set midway between the edges and its threshold
  measured against the eye's midpoint. The signal enters through the CTLE's own output impedance, measured by ac in
  the same session. Over 20 mismatch samples (signoff sim): 1.22 to 7.57 mV at tt, 0.89 to 7.60 mV at ss, 1.57 to
  9.07 mV at ff against the 12 mV limit (the idealised search gave 4.75 mV at worst at tt); no window reached
  code 0 or 127 with the outer levels 10 % high.
- A DAC with its top bit's source drawn 112 units of 128 (tests/faults/thdac_carry_dnl.patch, a DNL of about
  -8 LSB at the 63/64 carry) gives 20.27 mV at tt seed 1 (t1 at code 64), against 4.63 mV without it.
- Found on the way: a walk by one code from the predicted edge ran out of decisions under that fault (the edge lay
  8 codes from its prediction); the search now steps out 1, 1, 2, 4 ... codes, then halves the gap.
- Found on the way, at ss sample 14: a decision on a cloud edge that lay within a fraction of a millivolt of the
  threshold was not settled 0.6 ns after the edge, and the bench stopped. Such a decision is now an error, as the
  logic would count it when the demux captures a bit that is not yet valid (figure late_decisions).
- Found on the way, at ff samples 3 and 9: the flip-point search ran out of probes. Two probes on the same side of
  t0's threshold read nearly the same latch differential, so the line through them sent every next probe to the same
  far input; and the node at the clock's crossing landed 1.3 mV off the level set, so interpolated probes never came
  within 3 mV of the other side. The search now keeps the nearest probe on each side, interpolates between them, and
  sets each level so that the input lands on its target (from that slicer's previous probe). The edges are now
  predicted from the outer slicers' own slope (4.39 mV a code at ff sample 3, against 4.98 from the design's 1.25).
