# rotator: the loop stays dead after the clock was absent or the supply came up

- Failed: bench rotator_relock on the rotator before its start-up repair (by hand, one case each). ff, supply
  ramped in 10 ns with both clock pins low until 8 us: vctrl had fallen from the rail to 0.52 V when the clock
  started, and ck0r made no edge in the 130 ns that followed (the run stopped once vctrl was quiet). ss, -40 C,
  1.71 V, the ramp with the clock running: the loop settled (vctrl 1.09 V, the detector's error -7.7 to -4.4 ps)
  and ck0r made no edge in the last 50 ns of 650. tt from the operating point with both pins low locked in this
  bench (vctrl at the rail in its operating point, 480 ns to lock); the same start has been seen with vctrl at
  0.061 V and no edge at all, so which state the operating point finds decides that case.
- Cause: nothing in the loop was reset. The pump's currents were mirrored from the line's own bias, so at a low
  vctrl it had none to pump up with; the sampler, clocked by the line's tap b2, kept its last decision while the
  line or the clock stood still, and the bang-bang pump went on pumping that way (down, at ff). The code registers
  are clocked by x0's crossing and hold their code on floating TSPC nodes, so a state without a crossing had
  nothing to leave it by.
- Fix: a hold, raised while no ck0 edge has come for about 30 ns, while the line's tap b2 passes none, at the
  supply's ramp and while pd is high: it presets vctrl to the rail (the line's fast end), makes the sampler read
  down, holds both register clocks low and pulls the registers to code 0 and the output latch to ck0r low. The
  pumps are mirrored from a fixed reference (100 kOhm into a diode), and an acquisition latch set by the hold adds
  a coarse pump (about 30 uA down) until the detector's first up decision. The whole bench then locks in every
  case (see the design note).
