# model: the eye centred at the clock crossing, not at the decision

- Failed: the model searched the sampling phase that centres the eye at the slicer clock crossing, while the
  slicers decide one aperture later (70.9 ps at ss, bench model); the decisions were taken at the crossing plus
  the aperture, so every slicer decided about 71 ps right of the eye's centre, a third of the right half-eye
  spent before any jitter (the design review, finding R6-4).
- Cause: the eye figures and the centre search read the waveform at the clock instants; only the decisions
  added the aperture.
- Fix: the model's eye is read at the decision instants (clock crossing plus the phase's aperture), so the
  centre search places the decision instant at the eye centre and the clock crossing one aperture before it;
  Link.timing gives the decision instant and the eye centre for the benches to print.
