# slicer: drain-switched input pair, offset sigma 40 mV

- Failed: clocked NMOS switches between the input pair and the latch (sources grounded) gave at least 40 mV offset sigma over 20 mismatch samples at tt (several beyond +-80 mV), against 10 mV. The Pelgrom estimate for the pairs alone is 8.5 mV.
- Cause: the pair sits in triode under the switches (Vds near 0 at the start of evaluation), so its gain is low. A 10 mV step on a latch NMOS gate moved the threshold 36 mV, and one on a switch gate more than 40 mV.
- Fix: clock back in the tail, with cascodes at vdd on the pair drains: the pair stays saturated and a 10 mV latch step moves the threshold 8 mV. Offset sigma over 20 samples: 13.6 mV for the drawn sizes, still above 10 mV (pending; latch NMOS at longer L or a preamp next).
