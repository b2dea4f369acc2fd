# lane: the rotator started locked with its registers floating

- Failed: bench lane at ss in the CI script's signoff run of cbc7857: the PRBS7 deck's rotator never toggled
  (ck0b low, ck180b high) with the hold released, the line running and vctrl at its lock; the bench stopped with
  "the word clock never falls". At tt and ff the same deck ran.
- Cause: the deck's start (whipcord/rotator.py, locked_ic) set ok and okl high, so the hold never acted at the
  operating point, but left the registers' last TSPC stages (fs3, gs3) to the solver. With their clocks static
  those nodes are dynamic and float: at ss they sat near 0.8 V, the unit selects half on, and x0 never crossed,
  so nothing clocked the registers again.
- Fix: the locked start sets the state a hold leaves, vctrl aside: fs3 and gs3 high (code 0), the detector's
  sampler at down (ts3 high), the output latch reset (lq low). The rotator alone at ss with pcode 101 and vctrl
  1.15 V by .ic then gave ck0b edges from 7.7 ns on (a 12 ns run by hand).
