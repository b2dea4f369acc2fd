# calibration: rst released a period before chg moved the replica's comparator plate onto C1

- Failed: with rtl/cal.sv releasing rst one clk125 period before chg rises (design review R6-5), ctlecal at tt,
  -40 C (by hand, extracted CTLE) set ccode 17 and a zero of 281.85 MHz, against ccode 15 and 299.49 MHz with rst
  and chg on one edge; Vc after one charge period at code 16 read 438.5 mV against 411.2 mV.
- Cause: the replica resets its comparator's coupling plates while rs = rst OR chg (plate A on Vr, inputs a, b to
  vss) and moves plate A onto C1 once rs falls (g2 = NOR(rd, cmpclk)). In the idle period between rst and chg, rs
  is low: plate A meets C1 and the inputs float; when chg raises rs again, input a returns to vss and kicks plate A,
  whose charge lands on C1 at the start of the charge (27 mV, 6.6 % of Vc).
- Second attempt: cmpclk also high from the period before rst's release until chg falls, which holds g2 low through
  the idle period. The charge was right at chg's end (412.6 mV), but cmpclk's fall, on chg's falling edge,
  precharges the comparator while the plates move: Vc at code 16 read 376.0 mV, ccode 12, zero 330.64 MHz.
- Fix: not in the logic alone. Releasing rst before chg needs the replica to hold rs through the idle period
  (a sample input of its own), or the replica can keep rst and chg on one edge and give its discharge switch a
  local interlock (its gate rst AND chgb), so that chg turns it off within the replica's own inverter delay,
  whatever the skew at its pins. rtl/cal.sv keeps rst and chg on one edge until the replica changes.
