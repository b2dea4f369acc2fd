# model: DC sweeps through the bias block

- Failed: the DAC table and the CTLE's static transfer as DC sweeps took 252 s at tt (128 codes and 61 inputs),
  against about 3 CPU-minutes for the whole model bench.
- Cause: the bias block needs dynamic gmin stepping at every point of a DC sweep, about 300 Newton iterations
  a point, even when the swept source does not touch it (a 1 kOhm dummy sweep shows the same). Its Newton
  iteration does not converge from the previous point's solution.
- Fix in the bench: the six DACs, identical cells on identical bias outputs, share the codes (DAC k sweeps codes
  22 k to 22 k + 21, 22 points), and the static transfer comes from a 44 ns transient ramp up and down,
  averaged at each input so that the CTLE's lag cancels. The DC run now takes 23 s at tt.
- Open: the bias block itself (its DC convergence) belongs to its schematic.
