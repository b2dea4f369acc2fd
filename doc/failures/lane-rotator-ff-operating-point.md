# lane: the rotator block run's operating point fails at ff

- Failed: bench lane at ff (signoff sim, the rotator placed in the lane's clock path by hand) stopped in the rotator block run's lock deck: dynamic gmin,
  true gmin and source stepping all failed for the operating point (ngspice then went on from a transient
  operating point, which the project's runner takes as void). The block runs before it were met; no lane deck ran.
- Setting: the lane's clock sources (clock_source) hold both pins low until their first low half period, so the
  rotator's operating point has ck0 and ck180 both low; the rotator bench, which converges at ff, starts ck180
  high, the complement of ck0. vctrl by .ic at 1.0 V.
- Tried on the same deck at ff, operating point only: itl1=1000, rshunt=1e12, the sparse solver in place of KLU,
  .ic vctrl at vdd: source stepping still failed in each. ck180's source held at vdd until its start: converged
  (true gmin stepping). Not kept: the lane deck has the same two low pins at its operating point, and a ck180 high
  there has not been run with the slicers behind the rotator.
- Then: ck180's pin source held high until its start, in the block run and in the lane
  deck. Bench lane at ff: the rotator block run converged (true gmin stepping) and ran: vctrl 0.9827 V, code 0 at
  578.2 ps, 7.28 ps a code to code 18, pcode 20 (18 from code 0 and the nominal step; held residual -12.6 ps, 13.4
  at code 18: the steps at ff are uneven), 96.3 CPU-s. The lane's PRBS7 deck then failed its operating point the
  same way (dynamic gmin, true gmin and source stepping); the run was stopped there.
- Cause: not isolated. The failing deck had pcode at its placed code (20) from the operating point, where the
  rotator has no clean start (lane-rotator-start-code.md). Both outputs come from one set-reset latch (ck0r its
  q, ck180r its qb), so unlike the lane without the rotator the deck cannot hold every slicer in precharge by its
  clock pins: in the lane's operating point at tt ck0b is high and phase 0's slicers sit decided in evaluation.
- Then: pcode 0 at the operating point, moved to the placed code before the pins' first edge, and ck180 held
  high before its start. A test deck at ff (made-up threshold codes, vctrl by .ic at 0.9837 V) converged by true
  gmin stepping with ck0b and ck180b both near 0 V at t = 0; the bench's own PRBS7 deck at ff (trained codes,
  pcode 21) still failed dynamic gmin, true gmin and source stepping. Tried on that deck, operating point only:
  .nodeset of the rotator's latch and outputs (ck0r high), and noopiter: each failed source stepping; the same
  .nodeset with phase 0's slicers decided as at tt was stopped unfinished after about 20 minutes. ngspice's
  transient operating point (optran) alone finished in about 3 minutes; not kept, as its 10 us run from the
  sources' start is no longer than the board coupling's loop of about 10 us (how far that leaves the coupling
  from its DC state was not measured).
- Fix: rshunt=1e12 (1 Tohm from every node, 1.9 pA at vdd) on the lane deck, as on the slicer run: the same
  deck at ff converged by true gmin stepping (the rotator's latch at its balance, 0.79 V on both sides, which
  the first edges resolve). With it the operating points of the tt and ss decks converge by plain Newton and
  by dynamic gmin stepping.
