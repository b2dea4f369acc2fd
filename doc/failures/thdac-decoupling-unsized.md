# thdac: reference decoupling never sized

- Failed: each DAC reference node carried 19.8 pF of MIM (11 x 30x30 um a side, 238 pF over the twelve DACs, about
  2.9 times the drawn CTLE's area) for a slicer kick that had not been measured (design review, finding R6-9); it set
  a 53 ns time constant.
- Measured (bench slicer, tt, seed 1, before the final form of its flip-point search; the kick against each node's operating point over every decision of the
  search): 19.8 pF: 0.17 mV differential at its peak, 0.97 mV a side, 0.02 mV left at the next decision; the worst
  threshold error 4.47 mV. 7.4 pF: 0.45 mV, 5.19 mV. 3.7 pF: 0.89 mV differential, 5.0 mV a side, 0.08 mV at the next
  decision, 5.63 mV. The threshold of t0 at its chosen code moved 1.2 mV from 19.8 to 3.7 pF, as 1.25 times the
  differential peak predicts.
- Fix: 2 x 30x30 um a side, 3.7 pF: the kick's bound at the input (1.25 x the differential peak) is 1.19 to
  1.36 mV at tt, 1.03 to 1.15 mV at ss and 1.43 to 1.58 mV at ff over 20 mismatch samples, about a tenth of the
  12 mV threshold budget; the node's time constant is 10 ns at tt and 13 ns at ss (2.7 and 3.2 kOhm), 51 and 38
  time constants in the training's 512 ns a code. The MIM comes down from 238 to 43 pF. The row threshold_error
  at this size: 1.22 to 7.57 mV at tt, 0.89 to 7.60 mV at ss, 1.57 to 9.07 mV at ff.
