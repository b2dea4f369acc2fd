# model: a B-source pwl() runs on past its last point

- Failed: the replica's last scanned code read Vc = 373 mV where 1/Vc on the other codes gave 281 mV, and the
  comparator answered 1 below Vr (benches/lane.py, replica run, tt).
- Cause: ngspice's pwl() in a B source extends its last segment's slope beyond the last point. The rst and code
  bit sources ended on an edge, so rst fell to -70 V and the code bits rose without limit after their last edge.
- Fix: every bench PWL in benches/lane.py ends with a flat point one second after its last point. The TX PWL of
  the lane deck never reaches its last point (the run stops at the last symbol), so the lane was not affected.
