# replica: a slow latch read small inputs as 0 at ss, -40 C

- Failed: with the comparator's cross-coupled devices at four times their area (L=1) for offset, benches/replica_tb.sp
  read a 16 mV offset at ss, -40 C (0.1 to 1 mV elsewhere).
- Cause: the L=1 latch regenerated too slowly in the bench's 2 ns from chg to cmpclk; an unresolved decision left the NOR
  latch at its old 0. With the old latch (L=0.5) the same run read 0.7 mV.
- Fix: latch at L=0.5 and twice the width (pfet W=4, nfet W=2); the input pair is 16 um2 and the plates 8 Cm.
  Offset at ss, -40 C 1.0 mV; random offset 2.3 mV sigma over 12 seeds at tt (replica_known_answer at code 15, schematic).
