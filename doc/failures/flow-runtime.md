# flow: run time of the stock flow on the logic

- Failed: the first run took 860 s wall on two threads against a 10-minute aim: global routing 213 s and
  detailed routing 545 s, of a 4,200-cell netlist (6,000 instances with the tap cells).
- Cause: the detailed router's pin access runs twice (once for the global router, again in detailed routing),
  80 to 140 s each on this machine; detailed routing's first pass left 2,465 violations, mostly met1 shorts
  beside the cells' pins, which took four more passes; and in most runs one antenna violation found after
  detailed routing makes the flow insert a diode and route again, pin access and all (150 to 200 s).
- Fix, in part: adders mapped by abc (less timing repair), 70 % of met1's and 40 % of met2's tracks held back
  from the global router (1,388 violations after the first pass), placement density 0.50 at 40 % utilisation,
  and a second antenna repair with a 20 % ratio margin after global routing (it finds one more net, but the
  router still leaves one). Detailed routing itself now takes 288 s. A reduced cell set (no complex or large
  cells) cut the pin-access patterns from 245 to 172 but added 300 cells and saved nothing, and was not kept.
- Then: on two threads the run took 715 s wall (703 s the flow, 12 s the three timing and power sessions), of
  which 153 s are the antenna reroute, about 2 minutes over the aim. On four threads (NUM_CORES = 4, kept) the
  same run took 480 s wall alone on the machine (1,333 CPU-s), with the same figures to the digit; in CI it
  shares the cores with the other benches.
