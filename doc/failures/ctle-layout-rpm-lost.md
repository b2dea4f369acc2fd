# CTLE layout: the load resistors came back as generic poly resistors

- Failed: a GDS written after a Magic DRC run in the same session, read back and extracted, gave
  sky130_fd_pr__res_generic_po for all 252 res_high_po resistors; LVS would see no res_high_po at all.
- Cause: once Magic's DRC had built the cell's CIF layers, the following `gds write` left the RPM implant (86/20) out of
  the resistor cell and wrote only slivers of it in the parent. Without RPM the poly body reads back as a generic poly
  resistor. The GDS that the layout script writes on its own, with no DRC run before it, holds the RPM in the resistor cell.
- Fix: the layout script writes its GDS and nothing else; any check reads that file in a new session (signoff does, and
  the hand checks write the GDS before running DRC).
