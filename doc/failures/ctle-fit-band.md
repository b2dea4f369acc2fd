# CTLE zero fit: poles outside the model bias a wide-band fit

- Failed: the first deck's one-zero, two-pole Levy fit from 10 MHz to 3 GHz returned 317 MHz for a known 300 MHz zero
  with a third pole at 20 GHz, and 339 MHz with one at 10 GHz (tests/test_fit.py's response with poles at 0.9 and 6 GHz).
- Cause: above the second pole the model cannot follow the extra phase, and the least-squares fit moves the zero to absorb it.
- Fix: whipcord/fit.py fits 10 MHz to 1 GHz (the Nyquist frequency of 2 GBd) with Sanathanan-Koerner weighting:
  the 20 GHz case reads 301.1 MHz (+0.4 %), the pure model exactly.
