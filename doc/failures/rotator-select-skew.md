# rotator: unit selects switching inside x1's window

- Failed: bench rotator by hand (commit of the tap inverters, before the second register): narrowest pulse
  383.2 ps at ss and ck180r 451 to 516 ps after ck0r; at tt 434.7 ps and 479 to 515 ps. The worst codes were
  23, 55, 87 and 119 up (0111 -> 1000 in an odd segment) and 24, 40, 88, 104 down.
- Cause: the register on x0's crossing lands the code 296 to 391 ps after it at ss, while x1 (code + 64, the same
  select lines) starts integrating its next edge 245 to 370 ps after x0's crossing. A TSPC's output rises one
  stage sooner than it falls: at 23 -> 24 the three lines that rose landed at +296 ps and ws3 fell at +391 ps, so
  for 95 ps seven units had left before the eight arrived, in the middle of x1's window; x1 crossed 52 ps early.
- Fix: a second register of five TSPC flip-flops (MG*) clocked on x1's crossing (xc1) takes ws3..wsf from the
  first and drives x1's units alone, so each interpolator's selects change in its own quiet window, half a period
  apart. Stepping transients of 40 codes after the fix: ck180r 495.5 to 503.3 ps after ck0r at tt and 497.3 to
  500.0 ps at ss. The mux selects stay on the first register: at an upward segment boundary x1's fixed unit
  sees the new tap for one edge.
