# rotator_glitch, attempt 3

- Design: commit b23be73 (schematic): as attempt 2, with the nine code flip-flops clocked by x0's crossing (xc0, x0
  buffered) instead of ck0r, and the select lines driven harder (w by a 2x inverter from the flip-flop, wb by a 3x
  inverter behind a minimum one). Why: attempt 2's bad codes were the binary 0111 -> 1000 and segment steps;
  15 ns debug transients at ss showed the register's update (ck0r, some 420 ps after x0's crossing, then up to
  430 ps more on the slow w3 and w3b lines) still settling when the next two taps fell, inside the next
  interpolation window. From x0's crossing the code lands a whole window ahead of the next one. Thermometer
  units were the other choice: more devices and a decoder, and the update would still have to avoid the window.
  The phase detector's offset was not changed.
- Bench: the pins now change a quarter period after an output edge (they must lead x0's crossing, which comes
  before ck0r's edge); every figure is printed with rotator_locked = 0 or 1.
- Run: `python3 benches/rotator.py --corner tt` and `--corner ss` by hand, side by side (schematic rotator and
  clkbuf), 923 and 802 CPU-s.
- Figures at tt: largest step 95.7 ps, smallest -92.3 ps, narrowest pulse 346.1 ps while stepping; spacing
  394.1 to 591.1 ps; duty at the clkbufs 43.1 to 61.6 %; 2.68 mW; -1.4 ps per 10 mV; rotator_locked = 0 (the loop
  4.9 to 10.1 ps late, a4 against b0, over the last 100 ns of the 1 us power-up run).
- Figures at ss: largest step 29.9 ps, smallest -44.0 ps, narrowest pulse 319.1 ps; spacing 390.5 to 530.4 ps;
  duty 47.4 to 65.4 %; 2.46 mW; -13.0 ps per 10 mV; rotator_locked = 0 (10.5 to 11.9 ps late).
- Seen: the steps inside a segment now hold at ss (23 -> 24: 11 / 17 ps up / down, was 144 / -114 ps); what is
  left sits at the segment boundaries (15 -> 16, 31 -> 32, 47 -> 48, ... : -30 to -44 ps at ss, -65 to -92 and
  +31 to +96 ps at tt), where the first mux level changes a tap and the fixed unit moves. At tt the update lands
  earlier after the crossing, under x1's interpolation window, and the boundary errors grew. In a debug transient
  at tt the O tap's edge itself came 80 ps early in the period of a 15 -> 16 change, with its own select
  unchanged; a second debug transient at tt with the taps probed showed a0, a1, b0 and b1 moving 40 to 55 ps
  earlier, for the rest of the run, when the first mux level's select changed: the pass-gate mux loads only the selected taps.
- Next: an inverter per tap before the mux, so that every tap carries the same load at every code;
  land the update in the middle of the quiet window at every corner; the detector's offset (5 to 12 ps late).
- Row figure: rotator.min_pulse_ps 346.1 ps at tt, 319.1 ps at ss (limit >= 400); still missed.
