# CTLE bank layout: predecoder stacks in another order than the schematic

- Failed: LVS of the drawn bank: the NAND3 of ncol6 did not match (nets in its nfet stack swapped), and the same
  held for the pfet stacks of ncol2 (AOI21) and ncol4 (OAI21).
- Cause: a series stack is one topology only; the layout had c0 at the output of ncol6's nfet stack (the schematic
  has c2), c2 at the output of ncol2's pfet stack (the schematic has it at vdd) and c1 at the output of ncol4's
  (the schematic has it at vdd). The logic is the same; the netlists are not.
- Fix: each stack follows the schematic's order (ncol6: c2 at the output; ncol2: c2 at vdd; ncol4: c1 at vdd, c0 at
  the output, with the gate's columns in the order c1, c0, c2).
