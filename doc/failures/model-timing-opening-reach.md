# model: the eye centre read off an opening cut at half a UI

- Failed: Link.timing first took the eye centre as the middle of the smallest eye's opening around the decision
  instants, read once. whipcord.eye.opening searches at most 250 ps either side, so with the decisions 66 ps
  right of the centre of a 500 ps opening (tests/test_model.py, a flat one-UI pulse) the left edge was cut at
  -250 ps and the centre came out 35 ps off instead of 66.
- Cause: one reading of an opening whose far edge lies beyond the search's reach.
- Fix: the opening is read again around the centre found until it stands still (as Link.eye_centre does); the
  test clocks the flat pulse at the old centre and finds the decisions one aperture (66 ps, or -40 ps) right of it.
