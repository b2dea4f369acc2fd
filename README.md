# whipcord-rx

whipcord-rx is a receiver IP for the host link of a processor or accelerator: one 2 GBd PAM4
(4 Gb/s) differential lane on SKY130, from the pad to 16-bit words at 250 MHz (a 32-bit word at
125 MHz once the logic is in), at 1.8 V +-5 % and -40 to 125 C junction. A source-degenerated CTLE
with a 5-bit MIM bank equalises the channel; its zero is held at 300 MHz by a replica RC calibration
after Roo et al., "A CMOS Transceiver Analog Front-End for Gigabit Ethernet over CAT-5 Cables"
(ISSCC 2001, paper 19.7, LPF calibration). Three StrongARM slicers per phase at half rate, each with
a 7-bit threshold DAC, replace the ADC and DSP; a Gray decoder and TSPC demultiplexers give sixteen
250 MHz streams.

```
 bench TX (800 mVppd, 2x50 ohm, 60 ps, 200 fF) -> board coupling -> RLGC channel (-8 dB @ 1 GHz) -> 200 fF/side
                                                                                                    |
 pad inp/inn -> term (2x50 ohm, vcm) -> ctle (Rs || 5-bit MIM bank) --+--> ph0: 3 x (slicer + thdac) -> gray --+
                                        ^ ccode[4:0]  ^ bias          +--> ph1: 3 x (slicer + thdac) -> gray --+-> demux -> d[15:0], clk250
 replica (Ic, C1 = bank copy, kIc into R1, comparator) <-- rcode, rst/chg/cmpclk
 ck0/ck180 1 GHz (50 ohm) -> clkbuf -> slicers; one tspc_div2 chain on ck0 -> 500, 250 MHz; 500 MHz retimed on ck180
```

Leaf cells are xschem schematics in `xschem/`, the levels above them hand-written SPICE in `spice/`,
benches plain ngspice decks and Python scripts in `benches/`, and the measurement code in `whipcord/`.
The design choices and their reasons are in `doc/design_note.rst`, the review of the plan in
`doc/design_review.rst`, and each design failure met so far in `doc/failures/`.

## Results

All figures are from schematic netlists with junction areas and estimated wire loads (no block is
drawn yet), in ngspice at the typical corner (tt, 1.80 V, 27 C), from one `make lane` run
(`benches/lane.py`, the run that signoff repeats as bench `lane`). The channel is the project's own
model. The PRBS7 run compares 256 or more bits, one 127-symbol period and more; a run this short
proves no low error rate, and ngspice's devices are noiseless in transient.

| figure | value | source |
|---|---|---|
| PRBS7 errors, bits compared | 0 of 272 | lane at tt, transistors (schematic) |
| smallest inner eye height at the slicer inputs | 115 mV | lane at tt, transistors (schematic) |
| smallest inner eye width at the slicer inputs | 342 ps | lane at tt, transistors (schematic) |
| outer levels at the slicer inputs | +243 / -247 mV | lane at tt, transistors (schematic) |
| replica code found by the binary search (CTLE code) | 10 | lane at tt, replica and bias on transistors |
| thresholds (codes) | -161.6 (23), 0 (64), +161.6 mV (104) | lane at tt, from the measured pulse response |
| lane power, energy per bit | 18.7 mW, 4.68 pJ | lane at tt, supply current over the PRBS run |
| channel SDD21 at 1 GHz, at 10 MHz | -8.00 dB, -0.35 dB | `benches/channel.py`, ngspice ac |
| channel pulse against the IFFT of its SDD21 | 0.14 % of peak | `benches/channel.py` |
| DAC step at -40 / 27 / 125 C | 3.953 / 3.976 / 3.962 mV | `benches/dac_temp.sp` at tt, bias and thdac on transistors |
| DAC step over ss, ff and temperature | 3.945 to 3.979 mV | `benches/dac_temp.sp` at ss and ff |
| demux start states, bits in order after rotation | 4 of 4, 0 errors | `benches/demux_states.py` at tt, ss and ff |
| replica known answers under mismatch | 24 of 24 right, offsets -6.5 to +11.9 mV | `benches/replica_known_answer.py`, 12 seeds at tt |

The eye at the slicer inputs (`doc/eye_tt.png`) and the channel (`doc/channel.png`):

![eye at tt](doc/eye_tt.png)
![channel](doc/channel.png)

What is not built or not met yet is listed, with its reason, in `signoff/pending`.

## Commands

The lane at the typical corner, printing its figures and writing the eye to `doc/eye_tt.png`
(about 10 CPU-minutes):

    make lane

The tests (netlists from the schematics, then pytest):

    make test

`make review` runs the design review's benches (the DAC step over temperature at every corner, the
demux from each divider start state, the replica's known-answer cycles on twelve mismatch samples),
and `make channel` the channel's loss and pulse check.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of the specification on
the project's benches (`signoff run signoff/whipcord.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.
CI (`.ci/run`) builds the netlists, runs `make test`, `make review` and `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

The project also needs ngspice, xschem and the SKY130 kit under `$PDK_ROOT`; `.ci/run` installs the
Python packages it uses (numpy, matplotlib, pytest).
