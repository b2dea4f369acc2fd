# demux: the bench's data and clocks were stand-ins

- Failed: bench demux changed its data 350 ps after the clock at every corner and clocked the demux through two
  stand-in inverters (design review, finding R6-8); slicer and Gray together take about 466 ps at ss, so its ss setup
  slack of 267 ps was about 116 ps optimistic.
- Fix: the bench first runs one phase's three slicers and the Gray decoder behind clkbuf at the corner
  (benches/demux_drive.sp: every pair of the four levels, then about 10 mV each side of each threshold) and takes the
  latest crossing of msb or lsb after the buffered edge as the valid time and the earliest as the change time; the
  demux deck's sources take their bits then, clkbuf drives each clock, loaded by the three slicers' clock charge
  measured in the same run. Valid / change: 369 / 293 ps at tt, 498 / 381 ps at ss, 280 / 227 ps at ff. Least setup /
  hold slack: 286 / 502 ps at tt, 185 / 444 ps at ss (267 / 270 ps before).
- Found on the way: the first drive deck named the slicers' clock net after the clock source's own node, so the
  ammeter tied the buffer's output to the ideal source and read 497 fF for three slicers; with its own net it reads
  80 fF, the 27 fF a slicer of its ac run.
