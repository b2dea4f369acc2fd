# slicer bench: a code sweep costs minutes

- Failed: the first slicer bench swept the six DACs' codes 0..127 in one ngspice dc sweep (bit levels from B
  sources) to have each DAC's output at every code: 362 s at tt for the 128 points, and each operating point of
  the phase with the bias block costs about 1.5 s and 360 iterations under KLU.
- Cause: every code is a fresh solve of the bias block's bandgap and start-up loops and of six latches; the
  sweep's continuation does not help when the bits jump.
- Fix: the bench measures thresholds only at the codes that the emulated search needs (four or five code sets a
  sample), each set one operating point and one transient in which the input is changed between clock periods
  (stop, alter, resume in one interactive ngspice), one probe a period; the error window is found on the
  thresholds interpolated in code between measured ones, and the midway code's threshold is always measured.
  The DACs' reach comes from one more operating point at codes 0 and 127. About 25 to 40 s a sample at tt.
