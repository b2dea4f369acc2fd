# drift: replay of 1e8 bits into the logic in Icarus

- Failed: the replay of 2^16 d words a block into the logic ran at about 25,000 clk250 cycles a CPU-second
  in Icarus (27,000 with the bench's memory alone, no Python), 4 to 10 CPU-seconds a block on the shared
  machine, so the 96 blocks of a 1e8-bit run would have taken 7 to 16 CPU-minutes for the simulator alone.
  The per-decision answer through the logic bench's own comparator coroutine took a further 0.35 ms a
  decision, about 70 s for the ramp's 196,000 decisions.
- Cause: Icarus evaluates every process of the logic event by event; the bench's coroutine read five
  signals and built a table row on every decision.
- Fix: the drift bench builds its top (tb/drift_tb.sv) in Verilator (one make job), which runs the same
  training in under a second and a block of the replay in a fraction of one. After the training a lean
  coroutine answers the comparator and keeps one row of its trace in 64. The logic bench and the
  training by tb/run.py stay on Icarus; the drift's own training reaches the same codes, ccode and
  rotation as Icarus on the same parameters (tests/cases/model_tt.json).
