# rotator: missing output edges at ff

- Failed: bench rotator by hand at ff (commit b2be09b): in the 1 us power-up run ck0r crossed vdd/2 only 497
  times (about a quarter of its edges) while vctrl settled near 1.00 V; the bench stopped with "no output edge
  after 998.500 ns" (no figures).
- Cause: the output latch's set and reset pulses were too short at ff. A 30 ns transient at ff from vctrl = 1.0 V
  (commit b23be73, sb, rb, lq, lqb probed): the reset pulse rb was about 75 ps wide at vdd/2; lqb rose to 0.77 V
  and lq fell to 0.98 V, and when the pulse ended the latch fell back to its old state. A bench of the pulse
  generator and latch alone gave 79 ps at ff and no ck0r edge, 92 ps with the delay stages at L = 0.2 (edges, but
  no margin).
- Fix: the pulse's two middle delay stages at L = 0.4 (MPDL/MNDL): 163 ps at ff and 285 ps at ss in the same
  small bench, under the 500 ps between set and reset. ck0r toggles every period at ff since.
