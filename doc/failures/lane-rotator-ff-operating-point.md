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
- Fix: pending. The lane deck at ff with the rotator in has no valid operating point yet; the lane has not run
  at ff or ss with the rotator, and the rotator stays out of the lane's clock path until it has. The tt figures of
  the design note come from the deck before the ck180 change.
