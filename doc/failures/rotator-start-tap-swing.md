# rotator: no output at ss, -40 C, 1.71 V with the loop locked

- Failed: bench rotator_relock at ss, -40 C, 1.71 V (by hand), the supply's ramp with the clock running, after
  the loss-of-clock hold was added: the loop locked in 122 ns (the detector within -7.2 to -6.4 ps) and ck0r made
  no edge in the last 50 ns.
- Cause: the taps' minimum inverters (MTP 0.84, MTN 0.42) drive two levels of pass gates into the mux buffers. At
  this crossing the selected tap's inverter reached 1.61 V, m0 1.54 V and ep0 1.51 V of 1.71 V before the next edge,
  the mux buffer eb0 swung from 0.37 to 1.58 V and x0 only from 0 to 1.13 V: xb0 toggled but xc0, one more gate on,
  rose to 0.61 V at most. The register clock stopped (a floating register output drifted to 0.22 V) and the set
  pulses were too weak to flip the output latch. The same swing was enough at ss, 125 C, so the bench rotator's
  corners never showed it.
- Fix: the tap inverters at twice the minimum (MTP 1.68, MTN 0.84, and MTDP/MTDN that load a4 and b4 alike). In a
  30 ns run from the locked vctrl at this crossing x0 then swung from 0 to 1.73 V and ck0r followed ck0 every
  period, 500.9 ps before ck180r. Wider pass gates (twice) or mux buffers added nothing more.
