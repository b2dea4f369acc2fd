# CTLE bank layout: P and N top-plate wires in one gap coupled sp to sn

- Failed: with a P wire and an N wire (met4, 0.7 um wide, 0.4 um apart) in every gap between MIM rows, Magic's
  capacitance extraction of the drawn bank gave 181 fF from sp to sn, which counts twice per side in differential
  mode (about 6 Cm a side, fixed, and not seen by the replica).
- Cause: two long parallel met4 wires of opposite sides, 0.4 um apart over about 190 um in seven gaps.
- Fix: one wire per gap, the gaps alternating N, P, N, .. from the bottom, so that each MIM row has its P gap on one
  side and its N gap on the other; the wire 0.6 um wide in the middle of the gap. sp-sn fell to 48 fF, most of it
  between the checkerboard's neighbouring top plates.
- The alternation leaves sn one wire more than sp (5 gaps against 4): 20 fF more to vss on sn; moving the dummy rows
  2 um further out (the outer gaps are sn's) brought it to 11 fF (127 against 138 fF).
