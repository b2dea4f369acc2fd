# Block runs: the drift's coupling run ten times dearer than the model's

- Failed: in the release run the coupling's ac deck (an operating point and an ac sweep) took 68 to 71 CPU-s at
  each drift point against 7 to 9 in the model and lane benches at tt and ss; the drift's pulse runs 75 to 79
  against 44, and the model's own coupling run at ff 84.
- Cause: away from 27 C (every drift point) and at ff the bias block's plain Newton iteration does not converge
  from the .nodeset of its started operating point. Each operating point then ran its itl1 = 1000 iterations
  before dynamic gmin stepping found the solution in about 260 more: 18 CPU-s an operating point in the coupling
  deck at tt, 42.5 C, 1.80 V (rerun alone), and that deck had two (op, then the ac's own). A nodeset of every node
  of the DC run's operating point (term, bias and CTLE) did not help. The replica and DC runs fail plain Newton at
  every corner, 27 C too (the DC deck three times a run).
- Fix: the replica and DC decks set ngspice's noopiter, straight to gmin stepping. The pulse and slicer decks
  (and the coupling's ac run, now at the end of the pulse run's session) keep plain Newton, which converges at
  27 C, with itl1 = 100 in place of 1000: where it fails, 100 iterations go before the gmin stepping. The coupling
  deck at tt, 42.5 C, 1.80 V took 359 iterations an operating point in place of 1259, with ac data equal to the
  last written digit; with noopiter there too it took 258, but at tt, 27 C, gmin stepping took about 200 where
  Newton takes 37, and the pulse run's transient from its solution 16 % more iterations. The ac run takes the
  operating point solved just before it (noopac) rather than solving it again.
