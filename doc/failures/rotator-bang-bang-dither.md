# rotator: bang-bang pump too strong, slow limit cycle

- Failed: the arbiter driving a pump of about 10 uA on 3.2 pF settled at ff into a limit cycle of 0 to 18 ps
  (a4 against b0) with a period of about 20 ns.
- Cause: a full-period pump decision moves vctrl 3 to 4 mV a period, where the line moves about 1 ps/mV, and the
  mirrored bias nodes add delay to the loop.
- Fix: a proportional coarse detector (pulses as wide as the phase error) on a strong pump for acquisition, and the
  sampled bang-bang decision on a pump of a few uA for the last tens of ps.
