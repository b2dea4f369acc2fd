# rotator: the register clocked from the interpolator's inputs

- Tried: the code register clocked from NOR(eb0, ob0), the later of the two edges that x0 interpolates, so that the
  code would land a fixed time after that edge rather than after x0's slow crossing.
- Failed: stepping transient at ss (36 codes): after code 16 the register's clock stopped. eb0 and ob0 are low for
  only about 354 ps of each period (the taps' duty through the tap inverter, mux and buffer), so at codes where
  they lie 125 ps apart both are low together for about 200 ps, too short for the NOR's series PMOS on their slow
  edges. A C-element in its place (a trial at tt, not kept) rose 230 to 340 ps after x0's crossing and also stopped
  toggling after code 20.
- Fix: back to x0's crossing (xb0, 4x, then MXC, 4x); the landing inside x1's window was then removed by a second
  register for x1's units (see the note on select skew).
