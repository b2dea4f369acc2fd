# replica: steering Ic kicked the mirror gate

- Failed: with plain PMOS sources, kIc jumped by 2 % at each chg edge and the Ic:kIc ratio read 1.91
  to 2.0 against 15/8.
- Cause: the Ic drain swings 0.05 V to 0.5 V at each steering edge; its Cgd couples into the shared gate
  line pg, whose only restoring path is the 14 uA diode (about 7 ns).
- Fix: a PMOS cascode on each source with its gate at vss. The source drains stay put, pg moves by
  0.1 mV, the ratio reads 1.882, and the cascode's small drain (10.5 fF) is the Ic term of C1's fixed load.
