# whipcord-rx

whipcord-rx is a receiver IP for the host link of a processor or accelerator: one 2 GBd PAM4
(4 Gb/s) differential lane on SKY130, from the pad to a 32-bit word at 125 MHz, at 1.8 V +-5 % and
-40 to 125 C junction. A source-degenerated CTLE with a 5-bit MIM bank equalises the channel; its
zero is held at 300 MHz by a replica RC calibration after Roo et al., "A CMOS Transceiver Analog
Front-End for Gigabit Ethernet over CAT-5 Cables" (ISSCC 2001, paper 19.7, LPF calibration). Three
StrongARM slicers per phase at half rate, each with a 7-bit threshold DAC, replace the ADC and DSP;
a Gray decoder and TSPC demultiplexers give sixteen 250 MHz streams. The SystemVerilog logic makes
the 32-bit word, runs the calibration loop and the threshold training, and checks PRBS7 and PRBS31.

```
 bench TX (800 mVppd, 2x50 ohm, 60 ps, 200 fF) -> board coupling -> RLGC channel (-8 dB @ 1 GHz) -> 200 fF/side
                                                                                                    |
 pad inp/inn -> term (2x50 ohm, vcm) -> ctle (Rs || 5-bit MIM bank) --+--> ph0: 3 x (slicer + thdac) -> gray --+
                                        ^ ccode[4:0]  ^ bias          +--> ph1: 3 x (slicer + thdac) -> gray --+-> demux -> d[15:0], clk250
 replica (Ic, C1 = bank copy, kIc into R1, comparator) <-- rcode, rst/chg/cmpclk                                      |
        cmp --> logic (clk250 -> clk125): demux2 -> aligner -> PRBS7/31 checkers, cal loop, training, registers <--+
                six 7-bit threshold codes, ccode, rcode, word[31:0]
 ck0/ck180 1 GHz (50 ohm) -> clkbuf -> slicers; one tspc_div2 chain on ck0 -> 500, 250 MHz; 500 MHz retimed on ck180
```

Leaf cells are xschem schematics in `xschem/`, the levels above them hand-written SPICE in `spice/`,
the logic SystemVerilog in `rtl/` with its benches in `tb/`, benches plain ngspice decks and Python
scripts in `benches/`, and the link model and measurement code in `whipcord/`. The design choices
and their reasons are in `doc/design_note.rst`, the design reviews in `doc/design_review.rst`, and
each design failure met so far in `doc/failures/`.

## Results

Every figure below is from one `signoff run signoff/whipcord.toml` in CI (the ctlecal rows from
`signoff sim signoff/whipcord.toml ctlecal` at each corner, after its step fix), on schematic netlists
with junction areas and estimated wire loads (no block is drawn yet), at the corners of the
specification: tt (1.80 V, 27 C), ss (1.71 V, 125 C, high resistors and capacitors) and ff (1.89 V,
-40 C, low resistors and capacitors). Source names what produced the figure: transistors
(schematic), the link model, or the logic (RTL in Icarus). The channel is the project's own model.
Each PRBS7 run compares 272 bits, one 127-symbol period and more; a run this short proves no low
error rate, and ngspice's devices are noiseless in transient.

| figure | tt | ss | ff | bench, source |
|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 272 | 0 of 272 | 0 of 272 | lane, transistors |
| smallest inner eye height at the slicer inputs | 108.1 mV | 123.2 mV | 89.8 mV | lane, transistors |
| smallest inner eye width at the slicer inputs | 408 ps | 391 ps | 417 ps | lane, transistors |
| the same eye on the link model | 103.9 mV, 415 ps | 123.4 mV, 404 ps | 85.6 mV, 421 ps | model, model |
| model against transistors, smallest eye height | 3.9 % | 0.1 % | 4.7 % | lane, model and transistors |
| outer levels at the slicer inputs | +238 / -242 mV | +243 / -246 mV | +225 / -229 mV | lane, transistors |
| threshold codes t0 / t1 / t2 (both phases) | 30 / 63 / 96 | 28 / 64 / 99 | 32 / 64 / 94 | model, logic on the model |
| slicers that failed training | 0 | 0 | 0 | model, logic on the model |
| ccode (rcode) set by the calibration loop | 15 (16) | 7 (8) | 27 (28) | model, logic on the model |
| sampling phase after launch, pulse peak | 760 ps, 730 ps | 773 ps, 775 ps | 749 ps, 695 ps | model, model |
| pulse at the slicers per level unit: cursor, first post-cursor | 82.7, -5.3 mV | 84.8, -2.5 mV | 77.7, -6.8 mV | model, transistors |
| lane power, energy per bit | 14.3 mW, 3.58 pJ | 12.5 mW, 3.12 pJ | 16.5 mW, 4.12 pJ | lane, transistors |
| CTLE zero after calibration, at -40 / 125 C | 299.6 / 293.3 MHz | 301.5 / 302.5 MHz | 295.7 / 292.1 MHz | ctlecal, transistors and cal RTL |
| CTLE zero at the typical code held fixed, at -40 / 125 C | 310.0 / 283.2 MHz | 238.0 / 217.2 MHz | 417.4 / 381.7 MHz | ctlecal, transistors |
| DAC step at 27 C, its largest change over -40 to 125 C | 3.97 mV, 0.61 % | 3.97 mV, 0.67 % | 3.98 mV, 0.57 % | dac_temp, transistors |
| demux: bit errors after rotation from each start state; least setup, hold slack | 0; 312, 352 ps | 0; 267, 270 ps | 0; 290, 409 ps | demux, transistors |

| figure | value | bench, source |
|---|---|---|
| slicer threshold error after the search, worst of 20 mismatch samples at tt | 4.54 mV | slicer, transistors |
| raw slicer offset over those samples | 0.96 to 17.34 mV | slicer, transistors |
| replica known answers under mismatch, 12 samples at tt | 24 of 24 right | replica_known, transistors |
| logic bench: cases, failures; unknown output bits after reset | 21, 0; 0 | logic, RTL with the link model |
| channel SDD21 at 1 GHz, at 10 MHz | -8.00 dB, -0.35 dB | `benches/channel.py`, ngspice ac |
| channel pulse against the IFFT of its SDD21 | 0.14 % of peak | `benches/channel.py` |

The eyes at the slicer inputs at ss and ff (lane, transistors), the training of the threshold codes
by the logic on the link model at tt (model), and the channel:

![eye at ss](doc/eye_ss.png)
![eye at ff](doc/eye_ff.png)
![training at tt](doc/training_tt.png)
![channel](doc/channel.png)

What is not built or not met yet is listed, with its reason, in `signoff/pending`.

## Commands

The tests (netlists from the schematics, the logic's lint, then pytest):

    make test

The lane at one corner, printing its figures and writing its eye (about 13 CPU-minutes):

    make lane CORNER=ss

`make model CORNER=tt` runs the block runs and the logic's training on the link model and writes
the corner's parameters to `tests/cases/model_tt.json`, which the logic bench reads. `make logic`
runs the logic's reset test and self-checking bench, `make review CORNER=tt` the design review's
benches through signoff, and `make channel` the channel's loss and pulse check. By hand, a crossing
of the corners runs as `python3 benches/ctlecal.py --corner ss --temp -40` or
`python3 benches/run.py benches/ctle_ac.sp --corner tt --passives high`.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of the specification on
the project's benches (`signoff run signoff/whipcord.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.
CI (`.ci/run`) builds the netlists, runs `make test`, runs `signoff run` on every configuration in
`signoff/` on every core, and prints `signoff/pending` and its wall time.

The project also needs ngspice (with d_cosim and Icarus's ivlng), xschem, Icarus Verilog, Yosys with
its slang front end and the SKY130 kit under `$PDK_ROOT`; `.ci/run` installs the Python packages it
uses (numpy, matplotlib, pytest and cocotb 2.x).
