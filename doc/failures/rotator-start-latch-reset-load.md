# rotator: the output latch's reset device moved ck0r

- Failed: bench rotator_relock at tt (by hand) with the output latch's reset NMOS (W 2) on lq: the loop locked,
  and ck180r followed ck0r by 486.6 to 486.8 ps, outside 500 +- 10 ps.
- Cause: the reset device's drain loads lq only, so the set edge (lq rising, then ck0r) came later than the reset
  edge (lqb rising, then ck180r); the latch's devices are W 1 to 2, so a few fF move its edges by ps.
- Fix: the reset NMOS at W 1 and an equal device with its gate at vss on lqb (MLRD): 499.8 to 500.0 ps at tt.
