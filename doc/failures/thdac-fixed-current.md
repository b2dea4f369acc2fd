# thdac: step with a fixed 10 uA reference

- Failed: fed from an ideal 10 uA, the step is 4.75 mV at ss 125 C (+19 %) and 3.40 mV at ff -40 C (-15 %),
  outside 4 mV +-10 %; at tt it moves from 3.93 mV (-40 C) to 4.22 mV (125 C).
- Cause: the step is 2 Iu RL, so a fixed current carries the load resistor's spread (Ru 936 to 1222 Ohm over
  the res corners) and its temperature slope (-2.3 % at -40 C, +4.9 % at 125 C) straight into the step.
- Fix: ib must be V_BG/R_x with R_x built of the same Ru units as RL; then step = 2 (RL/R_x)(2/27) V_BG.
  With an ideal flat V_BG across 111 Ru the bench gives 4.00 to 4.02 mV at every corner and temperature.
