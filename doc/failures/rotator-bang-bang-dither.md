# rotator: unsampled arbiter pump, slow limit cycle

- Failed: the NAND arbiter driving a pump of about 10 uA on 3.2 pF directly settled at ff into a limit cycle of 0
  to 18 ps (a4 against b0) with a period of about 20 ns.
- Cause: the arbiter's outputs pump for as long as the winner is high and then, for the tail in which the loser is
  still high, the other way: the net charge rests on the two taps' duty cycles and on the up and down currents,
  not on the sign of the phase error alone.
- Fix: the arbiter's decision sampled a quarter period after the race (TSPC on buffered b2) and held for a whole
  period, so that each period pumps a fixed charge one way or the other.
- Then: the sampled decision on 10 uA (3 mV a period) still cycled 7 to 49 ps late at tt and 34 to 47 ps at ss
  with a period of about 15 ns: the mirrored bias nodes vn and vp (about 0.6 pF of starving gates on a diode)
  lag the control voltage by a few ns. The pump was cut to a few uA.
