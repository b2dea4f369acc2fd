# logic: bench read the codes on the flag's own edge

- Failed: train_tt reported t2 at code 127 after a training whose RTL had set it to 95.
- Cause: the bench woke on train_done's rising edge and read the codes in the same time step. train_done and the
  codes change on the same clk125 edge, and the flag's value-change callback came before the codes had updated.
- Fix: after a flag rises the bench waits 1 ns before it reads anything.
