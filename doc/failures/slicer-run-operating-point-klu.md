# The slicer block run's operating point failed under KLU at the drift's middle point at ss

Cause: the slicer block run (`whipcord/blocks.py`, `slicer_run`) with both phases' slicers, DACs, bias block and
CTLE starts from an operating point with the clocks low. At ss, 42.5 C, 1.80 V (the drift's middle point, a
`signoff sim ... drift --corner ss` run after the DAC decoupling went from 19.8 to 3.7 pF), KLU failed dynamic
gmin, true gmin and source stepping, and the bench stopped. The same deck's operating point converged by dynamic
gmin stepping with the sparse solver, and with KLU plus `rshunt=1e12` (op alone, by hand, a few seconds each).

Fix: `.option rshunt=1e12` in the slicer run's deck: 1 Tohm from every node to ground, 1.8 pA at vdd against
0.37 uA DAC units and nA-scale junction leakage.

Check: bench model at tt before and after the shunt (`signoff sim signoff/whipcord.toml model --corner tt`, both on
the same commit but for the shunt): of its figures only threshold_t2_p0_mv moved, 154.25 to 154.26 mV.
