# slicer: 10 mV delay at ss (pending)

- Failed: 10 mV in to q valid takes 329 to 343 ps after the slicer's clock at ss, 1.52 V input common mode, with
  the input toggling every period (single slicer, stiff sources), against the plan's 300 ps; the earliest q at
  ff for 400 mV is 171 ps, above the 150 ps hold floor.
- Cause: the decision itself: X crosses mid-rail about 200 ps after the clock at ss, and the latch regenerates
  with a time constant near 40 ps. The 6 um tail that holds the latch's share of the offset slows the start;
  the first lane's slicer in the same bench gave 306 to 310 ps with its 13.6 mV of offset sigma.
- Tried: wider output NAND and latch devices (333 to 344 ps), latch NMOS W=7 with PMOS W=2 (341 to 355 ps), a
  7 um tail (325 to 339 ps, with more offset), and an SR latch of gated OAI gates set straight from X (335 to 416 ps).
- Open: the plan's 300 ps with sigma under 10 mV needs more pre-gain per picosecond than this StrongARM gives at a
  1.5 V input common mode; a preamplifier or a low-Vt input pair are the next candidates.
