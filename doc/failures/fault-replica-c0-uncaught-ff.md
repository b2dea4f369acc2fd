# faults: the replica's missing C0 not caught, the start-up bench exiting at ff

- Failed: in `signoff run --release` of commit cdad0b4 the planted fault replica_c0_missing (the replica's
  C1 without its fixed 8 Cm) failed row startup_zero at tt and ss (232 MHz at tt) but not at ff: there the
  replica's code needs more than 31, the calibration logic pinned rcode at 31 and raised cal_fail at
  10.65 us, and benches/ctlecal.py exited non-zero because cal_done never rose. A run without a figure is
  no catch, so the fault stood uncaught.
- Cause: the bench treated a failed calibration as a failed simulation. The logic holds ccode after
  cal_fail, and the CTLE then runs at that code, so the zero there is a figure like any other.
- Fix: after cal_fail the bench measures the zero at the held ccode (the replica's balance is then left
  out), and exits non-zero only when neither cal_done nor cal_fail rises. New rows calibration_failures
  (ctlecal.cal_fail) and startup_calibration_failures (startup.cal_fail), at most 0, keep a failed
  calibration from passing on a zero that happens to land inside the limits.
