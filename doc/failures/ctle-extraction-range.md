# CTLE: the drawn source nodes moved every corner's code down by five

- Failed: the first extraction of the drawn CTLE, with the schematic's C0 of 25 Cm, put the code whose zero lies nearest
  300 MHz at 10 (tt), 2 (ss) and 21 (ff) against 15, 7 and 27 on the schematic (`signoff sim signoff/ctle.toml ctle`,
  extracted against `--schematic`). ss at code 2 broke the rule of three codes from either end, and the replica, still
  a schematic, balanced five codes above the CTLE: a calibrated zero about 20 % low.
- Cause: the extraction adds to each source node about 296 fF of fixed load (57 fF to the other side, counted twice for
  the differential zero; wire, taps and the pair's source strips; Magic's 2.8 fF between the plates of every MIM) and
  about 15 fF on each off unit's bottom plate, so a code step is 6.5 % smaller; the schematic estimated 82 fF fixed.
- Fix: C0 lowered to 17 Cm (the centre column of C0 cells in the bank became dummies; the replica's C0 to 8 Cm), and the
  replica's schematic given the drawn bank's terms as estimates (2.8 fF a Cm between its plates, 7.5 fF on each unit's
  bottom plate) with its trim CT from 85 to 181 fF. Codes now 14, 6 and 25 on the CTLE alone; calibrated zero 290.6 to
  303.5 MHz over the corners at both temperature ends (`signoff sim signoff/whipcord.toml ctlecal --corner tt,ss,ff`).
- Left: the source-node parasitics are far above the plan's 5 % of Cside; listed in signoff/pending.
