# CTLE bank layout: the right dummy column floated

- Failed: LVS of the drawn bank against its netlist: six extra nets, each a dummy MIM pair of the right-hand dummy
  column with both plates on a net of its own instead of vss.
- Cause: a bottom plate drops from the kit's met3 tab, 2.3 um right of the MIM's centre; for the right dummy column
  that is x 200.2 um, but the vss rails stopped at the right vss trunk (x 199.8), so the via1 landed beside the rail.
- Fix: every vss rail runs on to x 200.6, past the last column's drops. LVS then differed only by the dummies
  themselves (both plates vss), which the comparison drops as shorted devices.
