# flow: four threads beside the other benches

- Failed: in the release run the flow took 2418 CPU-s on four threads beside the other benches; global placement
  alone took 219 CPU-s (its first pass 52), and 5_2_route's pin access and passes 1601 CPU-s.
- Cause: the threads waited on each other for cores that the other benches held, and libgomp's waiting threads
  spin. On two threads, by hand beside other runs, the same unchanged flow took 2206 CPU-s, global placement 50
  (its first pass 6.5), with the same routes and figures to the last digit.
- Fix: two threads (NUM_CORES in flow/run.sh) and OMP_WAIT_POLICY=PASSIVE, so that a waiting thread sleeps.
