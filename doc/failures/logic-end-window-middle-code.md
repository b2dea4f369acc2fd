# logic: a threshold window at a code end sent the slicer to the middle code

- Failed (design review R6-6): a sweep whose error-free window reached code 0 or 127 left the slicer at the code
  before the sweep, 64. With t0 and t2 both at 64 the lsb is wrong for every +-1 symbol, though the window was
  usable (outer levels of 420 mV at a 110 mV eye: t2 clean from 107 to 127, t0 from 0 to 18 on the model).
- Cause: a window at an end was treated as no window. The logic bench had no case where training fails.
- Fix: such a window keeps its inner edge moved towards the end by half the widest full window of the sweeps so
  far (t1 first), or the end code, with train_fail raised (rtl/train.sv). Cases end_windows_outer_420mv_eye_110mv
  (t2 at 118, t0 at 7, train_fail on those four) and traffic_after_end_windows (PRBS7 error-free on the model
  after that training); d_held_at_zero, reset_during_training and code_written_during_sweep check their flags.
  A code written through the port before train_done now ends the training with train_fail on every slicer not
  yet trained, rather than being swept over.
