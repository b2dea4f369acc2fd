# rotator_step, attempt 4

- Design: commits 19e6904 and 993d33f (schematic, 617 devices): attempt 3's rotator with the causes found since
  fixed.
  A minimum inverter on every tap before the multiplexer (each tap one gate at every code; the pass gates loaded
  the selected taps only). The output latch's pulses widened (two delay stages at L = 0.4: 163 ps at ff, where
  79 ps failed to flip the latch). The pump mirrored from the line's own bias (2.8 up and 3.3 uA down at tt
  at lock; vctrl slews 1.9 mV a period at power-up at tt, 3.2 at ff). A fifth starved stage on each rail, so that the detector's a4 drives a real stage
  as b0 does (the unstarved dummy left the loop 4.5 ps early). The code registered on x0's crossing through 4x
  buffers and a faster TSPC and drivers, and registered again on x1's crossing for x1's units (MG*), so that each
  interpolator's selects change in its own quiet window (from one register they landed inside x1's window and
  left x1 up to 52 ps early). The latch's second node and the output drivers skewed so that ck0r is near 50 %
  high (it was 55 % at tt). Then (993d33f) twice the reference current and diode width, so that vp and vn follow
  vctrl in half the time, and a pump a quarter weaker: the lock's dither at tt from +-4.1 to +-3.9 ps. Failure
  notes for each: doc/failures/rotator-*.md.
- Bench: benches/rotator.py, the power-up run stopped once vctrl is quiet (checked every 20 periods) and 70
  periods more, then one sweep up and down through all 128 codes, one code a period, largest step 25 ps.
- Runs: `python3 benches/rotator.py --corner tt|ss|ff` by hand on 993d33f, two at a time (load 6 to 7 on 8
  cores): 626, 592 and 775 CPU-s. Before it, 19e6904: tt and ss by hand (607 and 584 CPU-s) and ff by
  `signoff sim signoff/whipcord.toml rotator --corner ff` (690 CPU-s, 11.6 minutes of wall time).
- Figures (rotator.max_step_ps, largest step): 14.68 ps at tt, 12.66 ps at ss, 17.91 ps at ff (limit <= 16); on 19e6904 15.37, 11.61 and 18.27 ps.
- Seen: the steps at the segment boundaries now hold (the tap inverters); ck180r 493 to 509 ps after ck0r and the
  duty at the clkbufs 46 to 49 % at every corner. At ff the steps spread from -1.1 to 17.9 ps (8 to 14 ps in
  the first half of a segment and 3.5 to 7 in the second, averaged, both sweeps); with vctrl held by a source
  in a debug run at ff they still spread 1.5 to 13.9 ps over 48 codes, so the interpolator, not the loop's
  dither, sets it. ff has no lock time within half a code step (the error swings within +-5.8 ps). Power
  3.83 mW at tt.
- Next: the interpolator at ff (cause not found; 50 fF more on x0 and x1 did not change it): probe the unit
  currents and the mux outputs' edges at ff with vctrl held, code by code; then a loop with less dither at ff
  without a slower lock (the lock already takes 470 to 710 ns of the power-up run).
- Row figure: met at tt and ss, missed at ff.
