# lane: bit errors in the first compared symbol with the rotator in the clock path

- Failed: the lane bench at ss (signoff sim, the rotator in the clock path, pcode 86): 2 bit errors of 272 in
  PRBS7, both in the first compared symbol, with an eye of 122.0 mV and 355 ps at the decision instants.
- Cause: the words were compared from 8 ns after START plus the model's phase, and a word's symbols are decided
  about 6.5 ns before its clock edge, so the first compared symbol (the TX's symbol 4, sampled at about 3.7 ns)
  was decided while the rotator was still starting: from its operating point, with the pins starting at 0.75 ns,
  its first ck0b edges came at 2.96 ns (236 ps after its place) and 4.69 ns (35 ps before it), with no edge
  between; from 5.72 ns on every edge lay within 15 ps. The lane without the rotator had clean clock edges from
  its first.
- Fix: words are compared from 12 ns after START plus the phase (LANE_SETTLE), and the run is longer (LANE_SYMBOLS;
  160 symbols were too few, see lane-word-count.md). The rotator's start from a static
  operating point is the deck's, not the lane's in use, where the rotator has locked before traffic.
