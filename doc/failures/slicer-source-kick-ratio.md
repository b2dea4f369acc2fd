# slicer: a stiff source overstates the reference pair's share

- Failed: ten reference fingers against eight signal fingers gave a threshold gain of 1.26 with stiff sources,
  but 1.44 (tt), 1.38 (ss) and 1.44 (ff) with the CTLE at rest as the source (benches/slicer.py, no mismatch).
- Cause: at each clock edge the three slicers of a phase form their signal channels at once and draw a charge
  in proportion to the input from the CTLE's output (160 Ohm a side and its drain capacitance), so the input they
  integrate is about 12 % smaller than the one at the clock's crossing. The reference nodes sit on 20 pF and lose
  nothing.
- Fix: eleven reference fingers against ten, so the ratio is 1.1 at one common mode and 1.26 (tt), 1.24 (ss)
  against the signal as it arrives. The same factor scales every input-referred offset term by about 1.12.
