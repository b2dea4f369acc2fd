# demux: stage-2 clock chosen from estimated phases

- Failed: the phase-0 B stream was split on c250 / c250b; the first states run at tt showed a hold slack of only 96 ps
  at that flop (c250b rose 0.13 ns before the stream changed).
- Cause: the plan placed the 250 MHz edges from equal clock-to-q estimates. The divider's qb lags q (s3 rises through
  one PMOS, then an inverter) and the second divider adds its own clock-to-q, so c250 / c250b came 0.2 ns later than
  estimated, right beside the phase-0 streams' changes.
- Fix: streams assigned from the measured edge phases: the A streams (phase 1 and phase 0) on c250 / c250b, the B
  streams on r250 / r250b; every stage-2 slack is now 0.6 ns or more at tt. demux_states.py prints the least slack.
