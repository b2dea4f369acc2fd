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
- Before the fix, the replica with rst and chg on one edge depended on their skew at its pins both ways
  (benches/replica_skew.sp, code 16, tt, -40 C, schematic): rst 0.2, 1 and 2 ns late lost 0.38, 5.9 and 16.7 % of
  Vc through the closed discharge switch; rst 0.5 ns or more early raised Vc by 6.4 % (plate A on C1 in the gap).
  ctlecal with rst 1 ns late: ccode 13, zero 319.52 MHz (+6.69 %); 1 ns early: ccode 17.
- Fix (made in the replica; rtl/cal.sv keeps rst and chg on one edge): the discharge switch MRS takes
  dis = rst AND NOT chg, so chg opens it through one NOR (tens of ps, and the charge lost goes as the square of the
  overlap) whatever rst does at the pin; the comparator reset takes rs = rsh OR chg, where rsh is rst with its
  fall held by an RC (2.8 ns at ff, -40 C to 5.9 ns at ss, 125 C), so that rs stays high across a release before
  chg. A sample input or a release one period early was not taken: rs would have to be held through a whole idle
  period that the replica cannot see locally (the zero-period check has no chg to end it), and a sample line
  would move the same-edge question to its own fall against chg's; the interlock orders the edges inside the
  replica by its own gates, for any skew the logic's 2 ns output budget allows.
- After the fix (schematic replica, extracted CTLE): ctlecal at tt, -40 C ccode 15, zero 299.49 MHz, balance
  15.716; at tt, 125 C ccode 13, zero 291.07 MHz; at ss, 125 C ccode 6, 302.83 MHz; at ff, -40 C ccode 26,
  296.38 MHz (each as before, where the reset hold is longest and shortest). `make ctlecal-rst-skew` (rst 0.2 ns late): ccode
  15, zero 0.00 %, Vc 0.00 %; --rst-skew 1 and -1: ccode 15, zero 0.00 %, Vc -0.00 and +0.02 %.
  benches/replica_skew.sp: Vc at code 16 within 0.08 % for rst 2 ns late to 2 ns early at tt -40 and 125 C, ss and
  ff; 3 ns early exceeds the hold at ff, -40 C (+4.3 %), beyond the logic's 2 ns budget. Bench replica_known at tt:
  no wrong known answer in 12 samples; bench startup at tt: zero 299.25 MHz, no early decision.
