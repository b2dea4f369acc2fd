# slicer: decision memory at ss after the pair grew

- Failed: with 1 um reset switches and the larger pairs, the threshold after a +50 mV decision and after a -50 mV
  decision differed by 11.9 mV at ss (1.0 mV at tt; single slicer, stiff sources, the decision a period later).
- Cause: at the next edge at ss the pair drains stood at 1.28 V, the cascode drains 0.13 V below vdd and X/Y
  14 mV apart: the reset switches charge the pair's and cascodes' capacitance too slowly in the half period.
- Fix: the pair drains precharged and equalised like the other nodes, every reset switch W=2, equalisers W=1:
  0.21 mV of memory at ss.
