# CI: the drift bench cut off at its 40 minutes

- Failed: the whole CI on 8 cores took 4105 s and ended SIGNOFF FAIL: bench drift had not finished after its 40 minutes
  at any corner. Its three points' block runs alone took 36 minutes of wall time under the CI's load, then the replay
  was cut off.
- Cause: the time-outs were set from runs on an idle machine, with no CPU time printed to show where it went. Each
  point's block runs are a model bench's (about 400 CPU-s at tt, half of it the slicer run), the CI ran every bench's
  corners and the faults' reruns at once, and every transient of the block runs and the lane is bound by its largest
  time step (the lane at tt: 15,408 points of exactly 5 ps).
- Fix: every bench prints cpu_s and each deck deck_NAME_cpu_s; the CI prints the table. Each bench's minutes is four
  the longest of its measured wall times (drift 90, lane 70, model 30). The lane's largest step is 7.5 ps, a
  third fewer points, within the bench's resolution (design note, "The CI's cost").
