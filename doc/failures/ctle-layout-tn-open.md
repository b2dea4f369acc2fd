# CTLE layout: the tn column missed the tails' track

- Failed: the core-only comparison of the drawn CTLE against its schematic (Magic extraction, netgen) found tn in two
  pieces: the M4 fingers on one net and the M4C sources on another; every other net matched.
- Cause: the metal3 columns that join the cascode row's tp and tn tracks to the tail row's were drawn over the span of
  the tp tracks for both nets; the tails' tn track sits 3.4 um lower than their tp track, so the tn column stopped short.
- Fix: each column now runs from its own net's track in the tail row to its own track in the cascode row.
