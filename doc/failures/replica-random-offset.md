# replica: random comparator offset above 5 mV (pending)

- Failed: with the kit's mismatch (MC_MM_SWITCH=1, seeds 2 to 13, tt, chg-width bisection at code 11),
  the offset is 3.1 mV mean, 5.6 mV sigma against the 5 mV (1 %) limit. The offset with no mismatch is 0.5 mV.
- Tried: input pair from 4 to 16 um2 with CA, CB at 8 Cm: 4.5 mV sigma; latch and reset devices at 4x area:
  4.2 mV sigma. The StrongARM's latch devices and the pair share the error.
- Next: a preamplifier auto-zeroed on CA, CB during rst and chg (its offset stored, the latch's divided
  by its gain).
- Note: a run's `.option seed` after the model header is ignored (the first one wins): each sample needs
  its own header without seed=1.
- Fixed in the second round: input pair 16 um2, plates 8 Cm, latch at twice the width (L=0.5, see replica-latch-area-cold.md):
  2.3 mV sigma, -4.1 to +3.0 mV over seeds 1 to 12 at tt (replica_known_answer's method at the balance code 15, schematic).
