# CTLE: the bank switches' on-resistance lowers the zero, and the replica cannot see it

- Failed: the CTLE's fitted zero sat 6 % below 1/(pi Rs Cside) with all parasitic capacitance counted (tt, code 15,
  switches 1 um per 66 fF unit). Ideal tails and an ideal capacitor in place of the bank gave the expected zero within 1 %.
- Cause: a bit in series with its switch adds Ron*Cbit to the zero's time constant, a shift of about w0*Ron*Cunit times the
  switched share of the bank. The replica's C1 is charged by a current and compared after it settles, so its switches'
  resistance never enters Vc.
- Fix: a fixed trim capacitor CT on C1 (MIM W=L=6.35, 85 fF) stands for this term and for the CTLE's source-node junctions
  and wire. The term grows with the switched share, which a fixed trim cannot follow: the remainder is -2.1 to +2.1 % of
  the zero over the corners and crossings (benches/ctlecal.py, schematic), with the trim centred on that spread.
- Wider switches would shrink the term but add off-state drain capacitance beyond the 5 % source-node budget at ss.
