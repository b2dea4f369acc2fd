# rotator: ck180r early by the register clock's load

- Failed: a 20 ns transient at tt from vctrl = 1.0 V with the register clock MXC raised to 4x: ck180r 481 to
  483 ps after ck0r (budget 500 +- 10 ps).
- Cause: MXC hangs on xb0, the buffer of x0 that also starts the set pulse; xb1 carried no such load, so ck0r's
  set came about 19 ps later than ck180r's.
- Fix: MXCD, the same 4x inverter on xb1 (and the second register's clock): 501.5 to 502.3 ps in the same run.
