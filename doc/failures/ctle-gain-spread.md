# CTLE: outer level at ss, -40 C just above the plan's +10 %

- Missed (crossing, estimate): with the TX's +-400 mV into a 55 Ohm term (res high) and the channel's -0.35 dB at DC, the
  CTLE's DC outer level at ss, -40 C is 266 mV against 264 mV (benches/ctle_ac.sp DC sweep, schematic). The corners are
  inside: 231 (ff) to 255 mV (ss).
- Cause: two spreads add. The term's resistance moves the pad level +-5 %, and gm*Rs/2 moves with sqrt(mu R) under the
  V_BG/R_x tail, so the DC gain runs -3.2 (ss, -40 C) to -4.0 dB (ff, 125 C). Both are high at ss, -40 C.
- Lowering the gain further would take ff, 125 C below -4 dB. A higher gm*Rs/2 would flatten the gain but widen the pair
  past the source-node budget. Kept: the lane's own outer levels at that crossing decide it.
