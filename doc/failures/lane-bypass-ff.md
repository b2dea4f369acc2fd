# lane: no operating point at ff, -40 C with device bypass

- Failed: at ff (-40 C) every block run of the model and the whole lane deck stopped in their operating point:
  dynamic and true gmin stepping and source stepping failed, with a singular matrix at the base of the bias
  block's pnp_05v5 (xq1, xq2). The first ff lane then ran from a non-solution (eye -27.5 mV, 43 errors).
- Cause: ngspice's device bypass (`.option bypass=1`), set for speed. The same decks converge at ff without it,
  with KLU on or off, and the bias block alone converges with KLU (build/run/integ/biasff, op only).
- Fix: bypass is off in every deck of benches/lane.py; KLU and itl1=1000 stay.
