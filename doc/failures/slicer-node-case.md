# slicer: internal node Q merged with output q

- Failed: the first netlist never resolved; q sat near 0.6 V.
- Cause: SPICE node names are case-insensitive, so the pair drain Q and the output q were one net.
- Fix: the pair drains are dp and dn.
