# flow: one routing thread inside signoff

- Failed: with NUM_CORES set from `nproc`, the flow bench in CI (signoff run of commit 3afdf38) routed on one
  thread ("Using 1 thread(s)" in the router's log) and took far longer than the 9.5 minutes it had taken on
  four threads in the release run of cdad0b4.
- Cause: inside a signoff run `nproc` gave 1, not the machine's 8 (GNU nproc also honours OMP_NUM_THREADS,
  which a bench's environment may set to 1).
- Fix: NUM_CORES back to a fixed 4 in flow/run.sh, the count that the release run used.
- Later: a fixed 2, beside the other benches (see flow-four-threads-load.md).
