# model: the pulse with the slicers' clocks running

- Tried: the pulse response at the slicer inputs measured with both clocks running (codes 127, the response less
  a run with the TX held quiet), which is closer to the lane's PRBS7 state than the quiet state with the clocks
  held low (benches/lane.py, tt, ccode 15).
- Result: the transitions between symbols matched the lane's waveform better (10 to 25 ps later than the quiet
  pulse's), but at the sampling instants the model's smallest eye came out 6.4 % below the lane's (106.4 against
  113.8 mV for the lowest eye), against 0.2 % for the quiet pulse. The residual against the lane rose from
  2.4 to 2.6 mV rms.
- Kept: the quiet pulse (clocks held low, slicers in precharge), which also costs half the simulation. The
  eye figures read the sampling instants only.
