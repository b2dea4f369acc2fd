# logic: run time of a training in Icarus

- Failed: one training on the model (402 us simulated) took 29 CPU-seconds, about 10 minutes for the bench's cases.
- Cause: Icarus evaluates a continuous assignment again on every event at its inputs. Population counts written as
  loops in continuous assignments, and vectors built bit by bit from generate loops (msb and lsb of the word, the
  checker's predictions), re-ran the counts and the processes behind them many times a word. The bench's numpy
  also ran OpenBLAS threads.
- Fix: counts moved into the clocked processes as pairwise sums, msb and lsb as one concatenation, the
  predictions as one vector expression, OpenBLAS and OpenMP held to one thread. A training now takes about
  10 CPU-seconds. Loops in always_comb were slower still in Icarus and were not used.
