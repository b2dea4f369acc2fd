# slicer: reset too weak, the last decision repeats

- Failed: with 0.6 um reset switches on X/Y, the slicer at ss held the previous decision for +-10 mV inputs.
- Cause: X/Y were not back at vdd by the next edge (Y at 1.60 V against 1.71 V), and the node that had been low started lower, so it won again.
- Fix: 1 um reset switches (2.8 mV left between X and Y at the next edge at ss) and PMOS equalisers, gated by clk, between X and Y and between the pair drains.
