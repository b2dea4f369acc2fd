# CTLE: a constant-gm tail current spans 2.7 to 1 over corners and temperature

- Failed: with ib_ctle from the constant-gm core, the CTLE's outer level at +-400 mV was compressed 11.7 % at ss, -40 C
  (64 uA reference, 0.83 mA a tail), and at ff, 125 C the 173 uA reference would scale the CTLE to about 4.5 mA, against 5 % and 3 mA
  (benches/ctle_ac.sp and a bias operating point at each corner and temperature, schematic).
- Cause: the beta multiplier holds gm*R, so its current goes as 1/(mu R^2): mobility alone moves it 1.6 times from -40 to
  125 C, and the low resistors of ff add the rest. The pair's linear range is set by I*Rs, which that current does not hold.
- Fix: ib_ctle is 20 units of the bandgap's V_BG/R_x mirror (83 uA at ss, 125 C to 116 uA at ff, -40 C), so I*Rs is the
  same at every corner. gm*Rs/2 then moves with sqrt(mu R), 2.3 to 3.3, which moves the DC gain by 0.76 dB (-3.2 to -4.0 dB):
  a resistor ratio still sets it to first order. Rs went from Ru/4 to 2 Ru/7 for more linear range at the same current.
- Result: compression 2.5 to 4.4 %, supply 2.04 to 2.84 mA at the corners and crossings (benches/ctle_ac.sp, schematic).
