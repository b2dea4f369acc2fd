# logic: the bench played unknown words while it meant zeros

- Failed: case d_held_at_zero, with the training ended early by deleting its align_fail branch, reported
  align_done and went on to sweep; the aligner's input words read all unknown.
- Cause: whipcord_tb.sv unpacks each block into its word memory when the block changes. A first block of zero
  words equals the block register's start value, so no change woke that process and the memory stayed unknown;
  Icarus then took the checker's "clean" branch on unknown words and locked it.
- Fix: the word memory starts at zero. d_held_at_zero now fails on the copy without the align_fail branch
  (train_done 6648 ns after align_fail, through the training's own wait) and passes on the product (8 ns).
