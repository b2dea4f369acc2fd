# rotator: one net name for two nodes

- Failed: with the output latch set and reset by edge pulses, ck0r stayed low at tt (bench rotator by hand,
  commit a66b390): the latch's reset input rb sat at 0.08 V whatever x1 did.
- Cause: the arbiter's NMOS stack node was also labelled rb, so the reset input was tied to the arbiter's
  pull-down; xschem joins equal labels without a word.
- Fix: the arbiter's stack nodes renamed ara and arb.
