# lane: the rotator's block run stopped before its loop had locked

- Failed: the lane bench at ss (signoff sim, the rotator in the clock path): the sampling instant moved from +9 ps
  to -9 ps against its place over the PRBS7 run (ck0b's crossings against START plus the model's phase), and the
  median error was -8.1 ps.
- Cause: the rotator's lock run in the bench took bench rotator's test for a settled loop, vctrl moving less than
  8 mV between pauses twice running, with pauses every 10 ns where bench rotator pauses every 20. At ss the charge
  pump slews vctrl about 0.6 mV a nanosecond from the 1.0 V start: the run stopped at 50 ns with vctrl at 1.0295 V
  and still rising 6 mV every 10 ns, and the lane deck started from that .ic went on slewing (about 0.6 ps of
  sampling instant a mV). At tt the same run had reversed (1.0160, 1.0152, 1.0144 V) and at ff crept 0.6 mV every
  10 ns.
- Fix: quiet is a move of less than 2 mV between pauses, three pauses running (ROTATOR_QUIET_V, ROTATOR_QUIET in
  whipcord/blocks.py).
