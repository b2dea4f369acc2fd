# thdac: common mode apart from the CTLE's output

- Failed: the first DAC hung its loads from a resistor to vdd carrying its own V_BG/R_x current, so its common mode
  was vdd less 0.38 V: 1.33 V at ss and 1.51 V at ff, while the CTLE's output moved on its own law.
- Cause: with one-sided current steering into resistors, the steering's mean current (half the full scale) always
  drops 127 mV across the loads, and the rest of the drop must match the CTLE's RD I_tail. While the CTLE's tail
  came from the constant-gm bias, its drop grew from 0.13 V (ss, -40 C) to 0.29 V (ff, 125 C, 1.71 V) as 1/(mu R);
  a beta multiplier in each DAC, whose current less a copy of the steering mean set the drop, held the common
  mode within -6 to +5 mV of that CTLE over the corners and crossings (op, schematic), at 35 uA more a DAC.
- Fix: once the CTLE's tail became 12 x V_BG/R_x (xschem/ctle.sch, this round), its drop is V_BG times a ratio
  of Ru units, 0.19 V everywhere. The DAC's loads now go straight to vdd and each side sinks a fixed 66 units as
  well, so its drop is RL (127 + 66) Iu = 0.19 V by the same law: within +-0.9 mV of the CTLE's output common mode
  at tt, ss, ff and the four crossings (op, schematic), and 191.3 to 192.5 mV from -40 to 125 C at each corner
  (benches/dac_temp.sp). If the CTLE's drop moves, the 66 units move with it.
