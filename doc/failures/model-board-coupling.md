# model: the board coupling left out of the link model and the drift

- Failed: the bench TX reached the pads through 10 nF a side. The loop 2 x (50 ohm TX + channel + 49.3 ohm term)
  through 5 nF is a high-pass of about 1 us; on PRBS31 it moves the baseline at the slicers by up to 31.5 mV at
  ss (the design review, finding R6-1), more than the drift's least margin at ss (23.1 mV), and no figure showed it.
- Cause: the link model's pulse is cut 5 ns after launch and the drift kept 16 symbols of history, so both
  treated the link as DC-coupled; a PRBS7 lane run of 76 ns cannot show a microsecond wander.
- Fix: 100 nF a side (X7R 0402), one value (whipcord.lane.COUPLING_F) in every deck with the coupling; the
  coupling's time constant and low-frequency gain from an ac run of TX, coupling, channel, term and CTLE at the
  corner (whipcord/coupling.py: 10.33 us, 85.4 mV per level unit at tt on the extracted CTLE); the link model and
  the drift carry it as their own first-order high-pass on the symbol stream, the drift over the whole PRBS31
  stream. Checked against one 4.2 us transient of a held +3 run at tt (benches/wander.py, `make wander`): the
  model's droop within 0.2 % of the transistors' from 0.5 us on (75.76 against 75.77 mV at 4 us).
