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
- Fix: every block deck sets ngspice's noopiter, straight to gmin stepping. The coupling deck at that point took
  5.7 CPU-s in place of 39 with ac data equal to the last written digit; where Newton converges (tt, 27 C: 37
  iterations) gmin stepping takes about 200 and the ac data move by 2e-6 V of 0.085 V. The coupling's ac run also
  moved into the pulse run's session, on the same circuit, which saves its deck load, and takes the operating
  point just solved (noopac) rather than solving it again.
