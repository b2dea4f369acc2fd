# lane: 256 bits compared at tt, below the ccode step run's 272

- Failed: in the release run of 01ab3ac (the CI script with --release) bench lane at tt compared 256 bits in its
  PRBS7 run and 256 in its ccode step run (0 errors in each), against the project row ccode_step_bits (at least 272);
  ss and ff compared 272. The same bench at tt by hand, before the lane deck's rshunt option, had compared 272.
- Cause: words are compared from LANE_SETTLE after START plus the phase to the end of the run, and the word clock's
  place within its 4 ns period depends on the divider chain's start state. With 160 symbols the window held 67.2
  ns, 16 or 17 word clock edges as that state falls, and the commit that compared words from 12 ns in place of 8
  kept 160 symbols on a run that happened to give 17. Which start state each deck takes was not traced.
- Fix: LANE_SYMBOLS = 168 (4 ns more): 17 or 18 words, 272 or 288 bits, whatever the start state.
