# replica: a PMOS input pair cannot take 0.7 V at -40 C

- Failed: the plan was a PMOS-input StrongARM fed directly by Vc and Vr (0.4 to 0.7 V).
- Cause: pfet_01v8 needs |Vgs| of about 1.2 V at -40 C even at microamps (measured: W=8 L=0.5 at 14 uA,
  1.22 V). With 0.7 V at the gates the source would sit at 1.9 V, above the 1.8 V supply; an NMOS pair
  fails at 0.4 V the same way.
- Fix: sample the difference. CA and CB hold Vr with the inputs reset to vss during rst and chg; after chg
  plate A moves to vc, so the PMOS pair sees 0.8 (Vc - Vr) near 0 V at any Vr and temperature. The
  plates take charge only in proportion to Vc - Vr, so they add no load to C1 at balance.
