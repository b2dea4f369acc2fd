# bias: start-up sense and a false `ok`

- Failed (1): with an NMOS-copy sense (node low = started) `ok` rose near vdd = 0.9 V on the ramp: below the PMOS
  threshold (about 1 V for pfet_01v8 at L=1) the weak PMOS pull-up cannot hold the node high.
- Fix: sense with a cascoded PMOS copy against an NMOS pull-down (node high = started), 50 fF on each sense node.
- Failed (2): the bandgap sat at about 2.4 uA (diodes nearly off, pair below threshold) while its sense, pulled
  down by a fixed 3 uA, read it as started. Fix: the bandgap's pull-down is a 5 uA copy of the constant-gm core.
- Failed (3): after pd, the kick moves pbg and the sense reads pbg, so `ok` rose for about 30 ns before the bandgap
  had started. Fix: `ok` only after about 200 ns of steady sense (1/5-unit PMOS into 200 fF, reset at once).
