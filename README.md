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
 ck0/ck180 1 GHz (50 ohm) -> rotator (DLL + interpolator, pcode[6:0]) -> clkbuf -> slicers; one tspc_div2 chain on
 ck0b -> 500, 250 MHz; 500 MHz retimed on ck180b
```

Leaf cells are xschem schematics in `xschem/`, the levels above them hand-written SPICE in `spice/`,
the logic SystemVerilog in `rtl/` with its benches in `tb/`, benches plain ngspice decks and Python
scripts in `benches/`, and the link model and measurement code in `whipcord/`. The design choices
and their reasons are in `doc/design_note.rst`, the design reviews in `doc/design_review.rst`, and
each design failure met so far in `doc/failures/`.

## Results

Every figure below is from one run of the CI script (`.ci/run`, `signoff run` on every configuration) at
commit 39afbce, on a clean clone with an empty HOME and 8 cores, unless its row names another run. Corners are those of
the specification: tt (1.80 V, 27 C), ss (1.71 V, 125 C, high resistors and capacitors) and ff (1.89 V, -40 C,
low resistors and capacitors). The CTLE is drawn: every bench simulates its capacitance-only extraction. The other
blocks are schematic netlists with junction areas and estimated wire loads. Source names what
produced the figure: transistors (extracted CTLE, other blocks schematic), the link model, or the
logic (RTL in Icarus or Verilator). The channel is the project's own model, behind a board coupling of 100 nF a
side (the datasheet's requirement). The forwarded clock passes the phase rotator in the lane, whose code the
bench places at the link model's eye centre. Each PRBS7 run compares 272 bits or more,
one 127-symbol period and more; a run this short proves no low error rate, and ngspice's devices are
noiseless in transient. Eyes are read at the slicers' decision instants (clock crossing plus aperture).
That run's verdict for configuration whipcord is SIGNOFF OPEN: every row that fails stands in
`signoff/pending` (release 2's phase training and phase tracking rows, not built yet; the phase rotator's
monotonicity, dither, power and INL rows; and the drift ramp's rows, which fail at tt and stop the bench at ss
once the rotator's delay change is in the model's clock path, its repair not built). The four planted faults
are caught. Configuration ctle is SIGNOFF PASS.

| figure | tt | ss | ff | bench, source |
|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 272 | 0 of 288 | 0 of 288 | lane (CI run of 39afbce), transistors |
| PRBS7 errors, bits compared, ccode stepped 15 to 16 at a word boundary mid-run | 0 of 272 | | | lane at tt (CI run of 39afbce, its second run, `whipcord/ccode_step.py`), transistors |
| smallest inner eye height at the slicer inputs | 108.0 mV | 121.9 mV | 84.6 mV | lane (CI run of 39afbce), transistors |
| smallest inner eye width at the slicer inputs: the span over which the eye is open at some threshold, narrower at the slicers' fixed threshold | 398 ps | 372 ps | 409 ps | lane (CI run of 39afbce), transistors |
| the same eye on the link model | 104.9 mV, 407 ps | 123.9 mV, 387 ps | 83.2 mV, 416 ps | model, model |
| model against transistors, smallest eye height | 2.8 % | 1.7 % | 1.6 % | lane (CI run of 39afbce), model and transistors |
| decision instant after launch; centre of the transistor eye | 776.2, 781.2 ps | 794.2, 803.2 ps | 759.5, 765.0 ps | lane (CI run of 39afbce), transistors |
| the same on the model | 772.9, 773.4 ps | 792.9, 793.4 ps | 758.8, 758.8 ps | model, model |
| outer levels at the slicer inputs | +235 / -239 mV | +235 / -239 mV | +215 / -219 mV | lane (CI run of 39afbce), transistors |
| the rotator in the clock path: pcode placed by the bench; sampling instant against its place | 5; +3.3 ps | 101; +1.3 ps | 29; +0.7 ps | lane (CI run of 39afbce), transistors |
| threshold codes t0 / t1 / t2 (phase 0) | 28 / 63 / 97 | 27 / 63 / 99 | 31 / 63 / 94 | model, logic on the model |
| slicers that failed training | 0 | 0 | 0 | model, logic on the model |
| ccode (rcode) set by the calibration loop | 15 (16) | 6 (7) | 26 (27) | model, logic on the model |
| board coupling (100 nF a side): time constant, low-frequency gain per level unit | 10.33 us, 85.4 mV | 11.23 us, 89.8 mV | 9.56 us, 77.7 mV | model, transistors (ac run) |
| pulse at the slicers per level unit: cursor, first post-cursor | 83.9, -5.5 mV | 82.9, -0.4 mV | 77.5, -7.4 mV | model, transistors |
| lane power, energy per bit (the rotator in; 14.3 mW at tt without it) | 18.4 mW, 4.59 pJ | 16.1 mW, 4.01 pJ | 20.9 mW, 5.23 pJ | lane (CI run of 39afbce), transistors |
| CTLE zero after calibration, at -40 / 125 C | 299.5 / 291.1 MHz | 303.5 / 302.8 MHz | 296.4 / 290.6 MHz | ctlecal, transistors and cal RTL |
| CTLE zero at the typical code (15) held fixed, at -40 / 125 C | 299.5 / 272.9 MHz | 234.4 / 213.2 MHz | 394.4 / 359.9 MHz | ctlecal, transistors |
| PRBS31 over the drift ramp (-40 to 125 C, 1.71 to 1.89 V, both loops running, the coupling's wander in, the rotator's delay change in the clock path): errors of bits | 43,970 of 100,662,720 | not measured: the RTL's checker lost its lock (1,578,094 counted; the model 2,498,098 wrong) | 0 of 100,662,720 | drift, model and RTL |
| drift: error-rate estimate (1 mV rms noise, 2 ps rms jitter assumed); least noiseless slicer margin; peak wander | 4.4e-4; -16.3 mV; 7.3 mV | 2.5e-2; -93.8 mV; 7.6 mV | 9.5e-18; 10.1 mV; 6.8 mV | drift, model |
| drift: the rotator's delay from ck0 to ck0r at code 0 at -40 C 1.71 V, 42.5 C 1.80 V, 125 C 1.89 V | 667.1, 576.8, 522.2 ps | 852.1, 733.3, 655.8 ps | 527.4, 456.8, 414.1 ps | drift, transistors (schematic) |
| drift: ccode first to last, changes (reversals) | 15 to 13, 16 (14) | 8 to 6, 10 (8) | 26 to 23, 27 (24) | drift, model and RTL |
| start-up: bias ok, first charge period, charges before ok; zero | 239, 424 ns, 0; 299.3 MHz | 366, 552 ns, 0; 302.8 MHz | 160, 352 ns, 0; 296.4 MHz | startup, transistors and cal RTL |
| differential return loss at the pad, worst from 10 MHz to 1 GHz | -24.8 dB | -19.6 dB | -20.1 dB | rl, transistors |
| DAC step at 27 C, its largest change over -40 to 125 C | 3.97 mV, 0.61 % | 3.97 mV, 0.67 % | 3.98 mV, 0.57 % | dac_temp, transistors |
| demux driven at the slicers' measured valid times through clkbuf: bit errors after rotation from each start state; least setup, hold slack | 0; 286, 502 ps | 0; 185, 444 ps | 0; 347, 491 ps | demux, transistors |
| slicer threshold error after the logic's search decided on transistors, worst of 20 mismatch samples | 7.61 mV | 7.60 mV | 9.10 mV | slicer, transistors |
| raw slicer offset over those samples | 0.35 to 16.76 mV | 0.33 to 16.88 mV | 0.28 to 14.64 mV | slicer, transistors |

| figure | value | bench, source |
|---|---|---|
| replica known answers under mismatch, 12 samples at tt | 24 of 24 right | replica_known, transistors |
| logic bench: cases, failures; unknown output and state bits after reset | 26, 0; 0 | logic, RTL with the link model |
| channel SDD21 at 1 GHz, at 10 MHz | -8.00 dB, -0.35 dB | `benches/channel.py`, ngspice ac (by hand) |
| logic through the stock OpenROAD flow: route violations; setup, hold slack at ss_100C_1v60; at ff_n40C_1v95 (5 % derate) | 0; 0.074, 0.258 ns; 1.148, 0.105 ns | flow, routed logic |
| energy per bit: analog lane at tt (the rotator in); logic at tt (routed netlist, word-rate activity); sum | 4.59 pJ; 0.35 pJ; 4.94 pJ | lane, flow (CI run of 39afbce) |
| the phase rotator (bench rotator, the block alone): largest, smallest step over its 128 codes; narrowest pulse while stepping | tt 11.52, 3.42, 474.8 ps; ss 10.49, 2.47, 479.1 ps; ff 14.66, -0.60, 476.0 ps | rotator (CI run of 39afbce), transistors (schematic) |
| the phase rotator: ck180r after ck0r; duty at the clock buffers; power while the code steps; lock from pd's release; INL | 492.0 to 510.4 ps; 46.4 to 48.7 %; 4.10 mW at tt; 140 ns at tt, 92 ns at ss, 114 ns at ff; 8.08, 6.38, 15.33 ps | rotator (CI run of 39afbce), transistors (schematic) |
| the phase rotator's start: supply ramp with the clock running, from the operating point, clock absent 8 us, clock stopped 1 us: cases locked; relock after the stop to half a code | 4 of 4 at tt, ss, ff and each at -40 C 1.71 V; 140, 108, 131 ns | rotator_relock (CI run of 39afbce), transistors (schematic) |
| CI: wall time, CPU of the bench runs (the CI script on a clean clone, 8 cores, empty HOME) | 2426 s; 265.7 CPU-minutes over 124 runs (see `signoff/pending`, ci_wall_time) | `.ci/run` |

The eyes at the slicer inputs at ss and ff, read at the decision instants (bench lane in the CI run of
39afbce: transistors with the extracted CTLE, the rotator in the clock path), the training of the threshold codes by
the logic on the link model at tt (bench model in the release run of 01ab3ac), and the channel (`make channel`):

![eye at ss](doc/eye_ss.png)
![eye at ff](doc/eye_ff.png)
![training at tt](doc/training_tt.png)
![channel](doc/channel.png)

The bit-error rate against sampling phase on the link model at ss, an estimate with 1 mV rms noise
and 2 ps rms jitter assumed (`make bathtub`, on bench model's run at ss in the release run of 01ab3ac), and
the calibration and the least slicer margin over the drift ramp at ss with the coupling's wander and the rotator's
delay change in the clock path (bench drift in the CI run of 39afbce; the margin falls below zero as the rotator's
delay falls):

![bathtub at ss](doc/bathtub_ss.png)
![drift at ss](doc/drift_ss.png)

The datasheet, `doc/datasheet.rst`, holds the pins, registers, operating conditions, the
calibration and training sequences with their time-outs, and every row at every corner of the
CI run of 39afbce, generated into `doc/results.rst` by `make results`.

### The drawn CTLE

The CTLE is drawn by one Magic script, `layout/ctle.tcl` (`make layout` writes
`build/layout/ctle.gds`): 204.5 x 200.1 um, 40,954 um^2, DRC-clean in the kit's KLayout deck and
in Magic's full rules, LVS-matched to `xschem/ctle.sch`, with its layout fault caught
(`signoff run signoff/ctle.toml`: SIGNOFF PASS). The bank is unit-decoded: 31 units of 2 Cm a
side, one unit switched per code step. Every bench of `signoff/whipcord.toml` simulates its
capacitance-only extraction.

![CTLE layout](doc/layout_ctle.png)

The CTLE alone at the code whose zero lies nearest 300 MHz (bench `ctle`: term and bias blocks in
front, six slicers and 30 fF of wire behind). Schematic figures are `signoff sim signoff/ctle.toml
ctle --schematic` with the schematic's C0 of 25 Cm; extracted figures are `signoff run
signoff/ctle.toml` with C0 = 17 Cm, lowered after the extraction added about 12 Cm of wiring, fringe
and off-unit load to each source node (see the design note).

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| code, zero | 14, 299.2 MHz | 6, 302.8 MHz | 25, 303.2 MHz | extracted |
| | 15, 301.3 MHz | 7, 303.1 MHz | 27, 297.0 MHz | schematic |
| boost: gain at 1 GHz less the DC gain (row ctle_boost, at least 6 dB) | 7.11 dB | 6.38 dB | 7.46 dB | extracted |
| | 7.21 dB | 6.66 dB | 7.60 dB | schematic |
| DC gain | -3.47 dB | -3.76 dB | -3.48 dB | extracted |
| | -3.50 dB | -3.80 dB | -3.38 dB | schematic |
| wiring capacitance of the whole cell | 2,868 fF | | | extracted |

What is not built or not met yet is listed, with its reason, in `signoff/pending`.

## Commands

On a fresh clone, the two commands, the main job and the tests:

    make model
    make test

`make model`, the main job, runs the lane's link model at the typical corner (`CORNER ?= tt`; `make model
CORNER=ss` for another) on the extracted CTLE: it builds the schematics' netlists, the CTLE's GDS from its Magic
script and its capacitance-only extraction, runs the block runs on transistors (replica, DC, pulses, slicers, the
board coupling's ac run), the logic's calibration and threshold training on the link model, prints the figures,
codes and the model's eye, and writes its run, eye and training trace to `build/model/` (about 6 CPU-minutes).
`make test` builds the netlists, lints the logic and runs pytest on `tests/` (about 2 CPU-minutes). Each first
checks the machine's tools it uses, stopping at the first one missing with its name (`missing tool: verilator
(needed by make test)`) or at a missing kit, then installs the Python packages the project imports, pinned in
`requirements.txt` (numpy, matplotlib, pytest, scipy, cocotb 2.x), with `python3 -m pip` (`PYTHON=` names another
interpreter); pip leaves a package already at its version alone. `make deps` runs the checks and the install
alone. No test is skipped: a test whose tool is missing fails, naming the tool. An empty HOME will do: xschem's
`$HOME/.xschem` is made on the way.

The whole transistor lane at one corner, on the extracted CTLE, with its PRBS7 run, eyes and the model against
transistors, the rotator in its clock path (about 19 to 26 CPU-minutes a corner in the CI run of 39afbce; the eye to `doc/eye_CORNER.png`):

    make lane CORNER=ss

The tools, on the PATH, that the project needs:

| tool | used by |
|---|---|
| GNU make, Python 3 with pip | every command |
| ngspice, with d_cosim and Icarus's ivlng | every bench; `make model`, `make test` |
| xschem | the schematics' netlists; `make model`, `make test` |
| Magic, with the kit's rc file | the CTLE's layout script and extraction; `make model`, signoff |
| Icarus Verilog (`iverilog`, `vvp`) | the logic's reset test, bench and training; `make model`, `make test` |
| Verilator | the drift replay of the logic; `make test`, `make drift`, signoff |
| Yosys, with its built-in slang front end | the logic's lint, the flow's synthesis; `make test`, `make flow` |
| `signoff` | the CTLE's extraction, and the judging of every row; `make model`, signoff |
| Netgen, KLayout (its Python module at `$PYTHON_EXE`) | LVS and DRC in signoff; `make layout-png` |
| OpenROAD, with the stock OpenROAD flow at `$FLOW_HOME` | `make flow`, signoff's logic flow |
| the SKY130 kit under `$PDK_ROOT` | every command |

`make tools-signoff` checks the whole list, with `$PDK_ROOT` and `$FLOW_HOME`.

The drawn CTLE's GDS from its script, and its capacitance-only extraction, alone:

    make layout
    make extract

The drift ramp at one corner on the link model with both loops running (about 17 CPU-minutes a corner in the
CI run of 39afbce, its three points side by side, the rotator's lock run at each), and
the logic through the stock OpenROAD flow with its routed timing and power (about 10 minutes and 16 CPU-minutes on
two threads):

    make drift CORNER=ss
    make flow

`make model-case CORNER=tt` runs the block runs and the logic's training on the link model on the CTLE's
schematic and writes the corner's parameters to `tests/cases/model_tt.json`, which the logic bench reads. `make logic`
runs the logic's reset test and self-checking bench, `make review CORNER=tt` the design review's
benches through signoff, and `make channel` the channel's loss and pulse check. By hand, a crossing
of the corners runs as `python3 benches/ctlecal.py --corner ss --temp -40` or
`python3 benches/run.py benches/ctle_ac.sp --corner tt --passives high`; with `WHIPCORD_DRAWN=ctle`
in front, such a hand run takes the CTLE from `build/extracted/ctle.spice` (`make extract`) instead of
its schematic. `make layout-png` draws `doc/layout_ctle.png` from the built GDS with KLayout's
Python module (`$PYTHON_EXE`). `make results RUN=build/signoff COMMIT=<sha>` writes the datasheet's
results (`doc/results.rst`, generated) from one signoff run, and `make bathtub MODEL=.../model.json`
draws the model's bathtub (`doc/bathtub_ss.png`) from a model bench run.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of the specification on
the project's benches (`signoff run signoff/whipcord.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.
`signoff run signoff/ctle.toml` judges the drawn CTLE alone: DRC, LVS, its extraction, the
ctle_boost row and the layout fault. CI (`.ci/run`) runs the two commands, `make test` and `make model`,
checks signoff's tools, runs `signoff run` on both configurations in `signoff/` on every core, and prints
`signoff/pending` and its wall time.

The tools the project needs are listed under Commands; `make model` and `make test` install the Python packages it
imports (`requirements.txt`).
