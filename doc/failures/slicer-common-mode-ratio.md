# slicer: the reference pair's weight follows its common mode

- Failed: with the signal pair and the reference pair of one size, the threshold gain (input threshold per volt
  at the reference pins) read 1.00 with both pairs at 1.4 V, 0.86 with the reference 100 mV lower and 1.15 with it
  100 mV higher (single slicer, stiff sources, tt). The first lane's DAC sat 0.13 V (ss) to 0.1 V (ff) below the
  CTLE's output, which is most of its 17 % weak reference.
- Cause: the four input devices share the tail. At the clock edge the tail starts near the input common mode less
  a threshold, so the pairs integrate at small overdrive, and the share of tail current that each pair draws
  depends steeply on its own common mode: about 1.4 % of gain ratio per 10 mV, at 1.4 V and at 1.6 V alike.
- Fix: the DAC's common mode is made to follow the CTLE's output (thdac-common-mode.md), and the ratio is then a
  count of like fingers. Putting the DAC 127 mV below the CTLE and making up the ratio with more fingers was
  tried and dropped: the ratio then moved from 1.06 (tt) to 0.95 (ss).
