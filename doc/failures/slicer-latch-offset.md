# slicer: latch offset at the CTLE's new common mode

- Failed: with the CTLE's output at 1.6 V and the first lane's 12 um tail, a 10 mV step on one latch NMOS moved
  the input threshold by 9 to 14 mV (single slicer, stiff sources, tt and ss): the latch pair counted as much as
  the input pair, for an estimated 11 to 12 mV of offset sigma.
- Cause: the tail pulls its node to ground, so the input devices run near a volt of overdrive, where their gm/I is
  low; the differential that they have built on the pair's drains when the latch NMOS turn on is then smaller
  than the latch's own threshold mismatch.
- Fix: a 6 um tail (sensitivity 0.65 at tt, 0.45 at ss) and input pairs of W 11.2 and 12.3 um at L 0.15, the
  widest that the 15 fF input allows: about 9.9 mV estimated sigma at tt from the kit's Pelgrom terms. Tails of
  4 um and below brought the latch term to nothing but the 10 mV delay past 370 ps at ss; a weak tail with a
  delayed strong one glitched both outputs of the NAND latch at small inputs.
