# model: the bias block's operating point lands unstarted

- Failed: from one netlist update on, the slicer run at tt found every threshold within 1 mV of 0 V at codes
  32, 64 and 96, while ss and ff gave a reference gain of 1.37 and 1.42 and an op of the same deck read the DAC
  outputs at -125 and +129 mV (benches/lane.py --model-only, schematic).
- Cause: the ck180 source starts high at t = 0, so three slicers sit evaluating at the operating point, latches
  at balance. Dynamic gmin stepping fails on that deck and the solution it falls back to has the bias block
  unstarted at tt: ok starts at 0.86 V and falls to 0, the DAC references begin at 0.1 to
  0.6 mV and creep up through their 20 pF (5 mV after 20 ns), so the three slicers of a phase decide alike.
  The same block starts in the DC run's op and in the pulse run, whose clocks are held low. A `.ic` on the
  servo's integrators was removed too, and a .nodeset of the bias block alone did not help.
- The whole lane deck at tt did the same (dynamic gmin stepping failed, the CTLE's bias line at 1.60 V against
  0.75 V, ok at 0.66 V): its Newton iteration needs more than the default 100 steps at the operating point.
  With `.option itl1=1000` the op converges directly to the started state (bias line 0.7532 V as in the DC run).
- Fix in the bench: every deck sets itl1=1000; each clock source is held low until the middle of its first low half period, so no slicer
  evaluates at the operating point (the lane deck too). The DC run's operating point also seeds the bias
  block's nodes as .nodeset in the later decks, and every transient records the CTLE's bias line: the bench
  stops if it ever strays 20 % from its value in the DC run. The block's ok output could not serve: in the
  whole lane deck at tt it reads 0 V throughout while the lane carries a +-300 mV signal.
- Open: the bias block's start-up belongs to its schematic (see also model-bias-dc-sweep.md).
- At ff (-40 C) every deck's operating point fails outright (dynamic and true gmin stepping and source stepping
  fail, singular matrix at the base of the bias block's pnp xq2), with itl1 up to 3000, rshunt or gmin raised.
  ngspice goes on from the last iterate: the ff model bench gave plausible figures, but the whole ff lane ran
  with the CTLE's outputs near vdd and a ±128 mV signal, and its eye read -27.5 mV (build/run/lane-ff).
  The bench now stops on "source stepping failed". tests/cases/model_ff.json came from such runs.
