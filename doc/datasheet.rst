=====================
whipcord-rx datasheet
=====================

whipcord-rx is a receiver lane for the host link of a processor or accelerator. It takes one 2 GBd
PAM4 (4 Gb/s) differential signal from the pad to a 32-bit word at 125 MHz, on SKY130 at 1.8 V
+-5 % and -40 to 125 C junction. The analog lane is transistors (``spice/whipcord_rx.spice`` and
the leaf cells in ``xschem/``), and the logic that calibrates, trains and checks it is
synthesisable SystemVerilog (``rtl/whipcord_logic.sv``).

The CTLE's zero is held at 300 MHz by a replica RC calibration after Roo et al., "A CMOS
Transceiver Analog Front-End for Gigabit Ethernet over CAT-5 Cables" (ISSCC 2001, paper 19.7, its
LPF calibration section). A current Ic charges a copy C1 of the CTLE's capacitor bank for one word
clock period T while k Ic flows through a copy R1 of the degeneration resistor, and one comparator
weighs the two voltages. The logic steps C1 until Ic T / C1 = k Ic R1, that is until R1 C1 = T / k,
and keeps doing so in the background, so the zero follows temperature and supply. In the paper the
loop sets an anti-alias filter; here it sets the CTLE's zero. Three slicers per phase stand where
the paper's front end has a pipelined ADC and DSP.

Block diagram
=============

::

  inp/inn -> term (2 x 50 ohm to vcm, 5/7 vdd) -> ctle (Rs || 5-bit unit-decoded MIM bank) <- c4..c0 (ccode)
                                                     |
                        +----------------------------+----------------------------+
                        v                                                         v
  ck0, ck180 -> rotator (DLL, 128-code interpolator) <- p6..p0 (pcode)
                  | ck0r                                              | ck180r
                  v                                                   v
      clkbuf -> phase 0: 3 x (StrongARM slicer      phase 1: 3 x (StrongARM slicer   <- clkbuf
                   + 7-bit thdac) -> gray              + 7-bit thdac) -> gray
                   ^ p0t0b6..0, p0t1b6..0, p0t2b6..0   ^ p1t0b6..0, p1t1b6..0, p1t2b6..0
                        |                                                         |
                        +-----> demux: two TSPC 1:2 stages, dividers on ck0b <----+
                                                     |
                                                     v d15..d0, clk250 (250 MHz)
  replica: Ic into C1 (bank copy),  cmp    logic: demux2 -> aligner -> PRBS7 and PRBS31 checkers
  k Ic into R1, comparator       -------->        -> word[31:0], clk125 (125 MHz)
                                 <--------        cal: rcode, ccode, rst/chg/cmpclk
               r4..r0, rst, chg, cmpclk           train: six threshold codes;  regs: register port

  bias: bandgap V_BG/R currents and a constant-gm core that shares the start-up; pd in, ok out (bias_ok)

Features
========

- Half-rate sampling on two 1 GHz phases of a forwarded clock, with no clock recovery. A phase rotator
  (a delay-locked line on the clock and an interpolator, 128 codes of about 7.8 ps around one period)
  sets the sampling phase by its code pcode; the bench places pcode at the link model's eye centre
  (phase training by the logic is not built yet).
- On-die 100 Ohm termination of res_high_po, with the input common mode set at 5/7 vdd.
- A source-degenerated CTLE with a 5-bit unit-decoded MIM bank. Each code step switches one unit,
  so a change of ccode in traffic moves the zero by one step.
- Replica RC calibration of the CTLE's zero, running in the background. The replica's code (rcode)
  dithers freely, and the CTLE's code (ccode) follows the lower code of its dither pair.
- Six StrongARM slicers with 7-bit threshold DACs of about 4 mV a step, their currents taken from a
  bandgap so that the step holds over temperature. The logic trains each threshold against PRBS7.
- Word alignment by a PRBS7 lock on the msb stream, PRBS7 and PRBS31 checkers, and 32-bit error and
  48-bit compared-bit counters behind a small register port.

Pins
====

The analog lane's pins
----------------------

The subcircuit ``whipcord_rx`` in ``spice/whipcord_rx.spice``, in port order. Codes are static
levels from the logic's registered outputs, most significant bit first.

.. list-table::
   :header-rows: 1
   :widths: 22 8 18 52

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - inp, inn
     - in
     - data, 2 GBd
     - Differential PAM4 input from the pads, AC-coupled on the board. The termination holds their
       common mode.
   * - ck0, ck180
     - in
     - 1 GHz
     - The forwarded clock, 180 degrees apart, rail to rail, into the phase rotator. Phase 0 slicers
       decide on its ck0r and phase 1 slicers on its ck180r, each through a clkbuf. The divider chain
       runs on ck0r's buffer.
   * - pd
     - in
     - static
     - Power-down of the bias block and the phase rotator, high for off. Held low in operation. While it is
       high the rotator presets its loop to the line's fast end, holds its code registers at code 0 and
       drives ck0r low and ck180r high; after its release, with the forwarded clock running, it locks
       within the lock time of the results.
   * - rst, chg, cmpclk
     - in
     - clk125
     - Replica timing from the logic (cal_rst, cal_chg, cal_cmpclk). rst high discharges C1, chg
       high steers Ic into C1 for one clk125 period, and cmpclk clocks the replica's comparator.
   * - c4 .. c0
     - in
     - clk125
     - ccode, the CTLE bank's code. It changes only on a clk125 edge.
   * - r4 .. r0
     - in
     - clk125
     - rcode, the replica's C1 code.
   * - p6 .. p0
     - in
     - clk125
     - pcode, the phase rotator's code: code k delays the sampling clocks by about k x 7.8 ps,
       modulo one 1 ns period, and 127 -> 0 is an ordinary step. The rotator registers it on its own
       output clock. 0 through reset.
   * - p0t0b6 .. p0t0b0, p0t1b6 .. p0t1b0, p0t2b6 .. p0t2b0
     - in
     - clk125
     - Threshold DAC codes of the three phase 0 slicers (t0 low, t1 middle, t2 high). Code k sets
       about (k - 63.5) x 4 mV at the DAC.
   * - p1t0b6 .. p1t0b0, p1t1b6 .. p1t1b0, p1t2b6 .. p1t2b0
     - in
     - clk125
     - The same for the phase 1 slicers.
   * - cmp
     - out
     - clk125
     - Replica comparator decision, 1 when C1 is too small. The logic registers it two clk125 periods
       after cmpclk rises.
   * - ok
     - out
     - static
     - The bias block has started (bias_ok to the logic).
   * - d15 .. d0
     - out
     - clk250
     - Eight consecutive symbols as (msb, lsb) pairs, the oldest in d15/d14. All sixteen are
       launched by one rising edge of clk250.
   * - clk250
     - out
     - 250 MHz
     - Word clock, forwarded with d.
   * - vdd, vss
     - supply
     - DC
     - 1.8 V +-5 % and ground.

The logic's ports
-----------------

The module ``whipcord_logic`` in ``rtl/whipcord_logic.sv``. Every output comes from a flip-flop
that is reset, so it is known one cycle after reset.

.. list-table::
   :header-rows: 1
   :widths: 22 8 14 56

   * - Port
     - Direction
     - Clock
     - Meaning
   * - clk250
     - in
     - 250 MHz
     - The lane's forwarded word clock.
   * - rst_n
     - in
     - asynchronous
     - Reset, low active. It asserts at once and is released on the second rising edge of each clock.
   * - d[15:0]
     - in
     - clk250
     - The lane's d15 .. d0, taken on the falling edge of clk250.
   * - cmp
     - in
     - clk125
     - The replica's comparator.
   * - bias_ok
     - in
     - asynchronous
     - The bias block's ok, through a two-flop synchroniser.
   * - reg_addr[4:0], reg_wdata[31:0], reg_we
     - in
     - clk125
     - Register port, sampled on the rising edge of clk125.
   * - reg_rdata[31:0]
     - out
     - clk125
     - Read data, one cycle after reg_addr.
   * - clk125
     - out
     - 125 MHz
     - clk250 divided by two. The register port and every other output run on it.
   * - word[31:0]
     - out
     - clk125
     - The aligned word: sixteen symbols, the oldest in word[31:30], msb in the odd bit. The Gray map is
       00 for -3, 01 for -1, 11 for +1 and 10 for +3.
   * - rcode[4:0], ccode[4:0]
     - out
     - clk125
     - To r4 .. r0 and c4 .. c0. Both reset to 16.
   * - cal_rst, cal_chg, cal_cmpclk
     - out
     - clk125
     - To rst, chg and cmpclk.
   * - p0t0[6:0] .. p1t2[6:0]
     - out
     - clk125
     - The six threshold codes, to the DAC pins of the same names. All reset to 64.
   * - cal_done, cal_fail, align_done, align_fail, train_done, train_fail[5:0], prbs_lock
     - out
     - clk125
     - Status, as in the STATUS register.

Registers
=========

The register port runs on clk125. A write takes reg_addr and reg_wdata at the rising edge where
reg_we is high. A read returns the addressed register on reg_rdata one cycle after reg_addr.
Addresses 0x03 and 0x0D to 0x1F read 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 14 56

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - STATUS
     - R
     - 0x0000_0000
     - [0] cal_done, [1] cal_fail, [2] align_done, [3] align_fail, [4] train_done, [5] prbs_lock of
       the selected checker, [13:8] train_fail (bit 8 p0t0, 9 p0t1, 10 p0t2, 11 p1t0, 12 p1t1,
       13 p1t2), [19:16] rotation in symbols. Other bits read 0.
   * - 0x01
     - CONTROL
     - R/W
     - 0x0000_0000
     - [0] prbs31: 1 selects the PRBS31 checker for prbs_lock and the counters, 0 the PRBS7 checker.
       [1] clear, write only: writing 1 clears ERRORS and the compared-bit count. It reads 0.
   * - 0x02
     - CALIBRATION
     - R
     - 0x0000_1010
     - [4:0] rcode, [12:8] ccode. Other bits read 0.
   * - 0x04 to 0x09
     - P0T0, P0T1, P0T2, P1T0, P1T1, P1T2
     - R/W
     - 0x0000_0040
     - [6:0] the slicer's threshold code. A write overrides the code one cycle after the write. A
       write before train_done ends the training: the sweep's codes return to their values before
       the sweep, the written code stands, and every slicer not yet trained gets its train_fail bit.
   * - 0x0A
     - ERRORS
     - R
     - 0x0000_0000
     - [31:0] bit errors counted by the selected checker since the last clear. It saturates at
       0xFFFF_FFFF. The upper 24 bits take the low byte's carry one cycle later.
   * - 0x0B
     - BITS_LOW
     - R
     - 0x0000_0000
     - [31:0] of the 48-bit count of compared bits (32 for every word that the selected checker
       compares). Addressing BITS_LOW also holds bits [47:32] for BITS_HIGH.
   * - 0x0C
     - BITS_HIGH
     - R
     - 0x0000_0000
     - [15:0] bits [47:32] of the count as held by the last BITS_LOW read. The count wraps after
       2^48 bits, about 19.5 hours at 4 Gb/s.

The counters run whenever the selected checker is locked, and both checkers restart until
train_done. The counters should be cleared after CONTROL[0] is changed.

Operating conditions
====================

The lane is specified and signed off at the three corners of the specification's locked limits.
The design note also reports the crossings of these ranges (ss at -40 C, ff at 125 C and 1.71 V,
typical transistors with high and with low passives), run by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Junction temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.71
     - 125
     - high
   * - ff
     - ff
     - 1.89
     - -40
     - low

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.71 to 1.89 V, one supply
   * - Junction temperature
     - -40 to 125 C
   * - Symbol rate
     - 2 GBd PAM4, 4 Gb/s, UI 500 ps
   * - Input
     - Differential, AC-coupled, into 100 Ohm on die. Common mode 5/7 vdd from the termination:
       1.22 V at ss, 1.29 V at tt and 1.35 V at ff.
   * - Board coupling
     - 100 nF or more on each side (X7R, 0402), in series between the transmitter and the channel or pads.
       With a 50 Ohm transmitter the loop 2 x (50 + channel + 49.3) Ohm through C / 2 makes a high-pass of
       about 10 us (10.33 us and 85.4 mV per level unit at the slicer inputs at tt: ac run of the bench
       transmitter, 100 nF, channel, term and the extracted CTLE, ``benches/wander.py``), whose baseline
       wander on PRBS31 the drift run carries (see Results). 10 nF a side moved the baseline at the slicers by
       31.5 mV peak at ss (the design review, finding R6-1), more than the drift's least margin there.
   * - ck0, ck180
     - 1 GHz square waves from 0 to vdd, 180 degrees apart, 50 ps edges (10 to 90 %), each through
       50 Ohm, at any phase to the data. The clock may start before or after the supply, and may stop
       and return: while no ck0 edge has come for about 30 ns the rotator holds itself as pd does, and
       it locks again after the clock returns, with no reset (bench rotator_relock). The sampling instant is the buffered rotator output's crossing
       at the slicers plus the slicer's aperture. The lane bench holds the pins' ck0 rising at the
       transmitter's even launches and chooses pcode (held runs of the rotator from its locked control
       voltage) so that this decision instant, not the crossing, lies at the centre of the link model's
       eye: the crossing lies one aperture before the centre (see Results).
   * - clk250
     - Output, 250 MHz, forwarded with d. The logic takes d on its falling edge, 2 ns after launch.
   * - clk125
     - 125 MHz, clk250 divided by two in the logic. T of the calibration is one clk125 period, 8 ns.
   * - Transmitter the lane was shown with
     - The benches' own: 800 mVppd, 50 Ohm a side, 60 ps edges, 200 fF at its pads, board coupling of
       100 nF a side.
   * - Channel the lane was shown with
     - The project's own RLGC model (skin and dielectric loss) with 200 fF of pad and ESD capacitance a
       side at the receiver: SDD21 -8.0 dB at 1 GHz with the pads. No compliance with any standard
       is claimed.

Calibration and training
========================

After reset the logic calibrates the CTLE's zero, then trains the six thresholds, then checks
traffic. The calibration never stops. Times below are in clk125 cycles of 8 ns. The architecture
(whipcord-rx: architecture, sections Calibration loop and Training and alignment) gives the
sequence, and ``rtl/cal.sv``, ``rtl/train.sv`` and ``rtl/aligner.sv`` its counts.

.. list-table::
   :header-rows: 1
   :widths: 14 40 22 24

   * - Step
     - What the logic does
     - Time-out
     - On time-out or failure
   * - Reset
     - Every flip-flop is reset. rcode and ccode are 16, the six codes 64, cal_rst is high. The reset is
       released on the second rising edge of clk250, then of clk125.
     - none
     - none
   * - Calibration start
     - Waits for bias_ok.
     - 1,024 cycles (8.2 us), then starts without it
     - none
   * - Known-answer pair
     - One decision takes a frame of 16 cycles (128 ns). chg held for 0 periods must read "C1 too
       large" and for 2 periods "C1 too small". The pair comes first and again after every 256
       decisions.
     - none
     - a wrong answer sets cal_fail, clears cal_done and freezes rcode and ccode
   * - Binary search
     - Five steps on rcode from 16, each decided by a window of four decisions.
     - 20 decisions (2.6 us)
     - none
   * - Tracking
     - Steps of one code (three of four decisions move it). The first reversal between two adjacent
       codes sets cal_done and puts ccode at the lower code of the pair. ccode then moves only after
       a net eight reversals at a new pair, at a clk125 edge.
     - 512 decisions without a reversal (66.0 us with the known-answer frames), or 64 decisions
       pushing outward at code 0 or 31
     - cal_fail, cal_done cleared, rcode and ccode frozen
   * - Wait for calibration
     - Training waits for cal_done or cal_fail.
     - 16,384 cycles (131 us), then goes on with the held ccode
     - none of its own
   * - Middle plateau
     - t1 of both phases swept from code 0 to 127 at once, counting msb ones over 254 symbols of each
       phase at every code after 64 cycles of settling. t1 goes to the middle of the longest run of
       constant count between 96 and 158.
     - fixed length, 12,545 cycles (100.4 us)
     - without such a run t1 stays at 64
   * - Alignment
     - After 64 cycles the aligner tries rotations of 0 to 15 symbols, 24 words each, until a PRBS7
       checker on the msb stream sees 16 clean words. The lsb reference is the msb stream 64
       symbols ahead.
     - 48 attempts (1,152 cycles, 9.2 us), and 2,048 cycles (16.4 us) in the training sequencer
     - align_fail, then train_fail all ones and train_done
   * - Threshold sweeps
     - t1 on msb errors, then t2 on lsb errors of reference symbols +1 and +3 with t0 held at 0, then t0
       on lsb errors of -3 and -1 with t2 held at 127. Both phases at once, 254 symbols each per
       code. Each code goes to the middle of its longest error-free window.
     - fixed length, 12,547 cycles (100.4 us) each
     - train_fail for a slicer with no window, its code kept; for a window that reaches code 0 or
       127, train_fail with the window's inner edge moved towards that end by half the widest full
       window seen, or the end code
   * - Traffic
     - train_done. Both checkers run on the aligned word, lock after 16 clean words and drop lock
       after 4 words with 8 or more errors.
     - none
     - prbs_lock low

On the link model (bench ``model`` in ``signoff run --release`` of commit 01ab3ac), cal_done, align_done
and train_done were all set when the training run ended at 406.2 us, at every corner. The training trace at
tt is among the figures.

The results and the sign-off section below are generated from the CI script's run of commit 39afbce
(``.ci/run``: ``signoff run`` on every configuration, not a release run), on a clean clone with the
specification's lock beside it, an empty HOME and 8 cores (wall time 2426 s, 265.7 CPU-minutes of bench
runs). Its verdict for configuration whipcord is SIGNOFF OPEN: every row that fails stands in
``signoff/pending``. These are the release-2 rows not built yet (phase training, phase tracking); the
phase rotator's monotonicity and dither at ff, its power at tt and its INL; and the drift ramp's rows,
which fail once the rotator's delay change from the ramp's start is in the model's clock path (43,970
PRBS31 errors at tt; at ss the RTL's checker loses its lock under the errors and the bench stops; 0 at
ff). The rotator's repair for that is not built. All four faults are caught. Configuration ctle is
SIGNOFF PASS.

An inner eye width in these results is the span of sampling instants over which the upper level's lowest
sample stays above the lower level's highest, that is, over which the eye is open at some threshold. At the
slicers' fixed threshold between the two levels the span is narrower.

.. include:: results.rst

Figures
=======

Every figure below names the run and what made it.

.. figure:: channel.png

   The channel with the pads: SDD21 from ngspice's ac analysis, and its pulse against the inverse
   FFT of SDD21 (``make channel``, the project's RLGC model).

.. figure:: eye_ss.png

   The eye at the slicer inputs at ss on transistors, with the drawn CTLE's extraction and the
   other blocks' schematics and the phase rotator in the clock path, read at the slicers' decision
   instants. The file is the one that bench ``lane`` wrote at ss in the CI script's run of commit
   39afbce.

.. figure:: bathtub_ss.png

   Bit-error rate against sampling phase at ss on the link model, at the codes and ccode that the
   logic trained, with 1 mV rms noise at the slicer inputs and 2 ps rms jitter assumed
   (``make bathtub`` on the model.json and train.json of bench ``model`` at ss in ``signoff run
   --release`` of commit 01ab3ac). These are estimates. Each decision's error is the Gaussian tail
   of its margin over the noise and its slope times the jitter, summed over two PRBS7 periods. The
   rate stays below 1e-12 from 153 ps before to 165 ps after the trained phase. The release run of
   db99e7c, whose model bench is the same, gave -163 to +175 ps at tt and -172 to +178 ps at ff, so
   the trained phase lies 3 to 6 ps left of the middle of this span at every corner (the decision instant is now centred, design review R6-4).

.. figure:: training_tt.png

   The logic's calibration and threshold training on the link model at tt (RTL in Icarus through
   cocotb, the model's parameters from block runs on transistors). The file is the one that bench
   ``model`` wrote at tt in ``signoff run --release`` of commit 01ab3ac.

.. figure:: drift_ss.png

   The calibration over the drift ramp at ss, -40 to 125 C and 1.71 to 1.89 V with PRBS31 traffic
   running, on the link model with the logic (RTL in Verilator), the model's parameters from block runs
   on transistors at the ramp's ends and middle, with the board coupling's wander and the phase
   rotator's delay change in the clock path. The least slicer margin falls below zero as the rotator's
   delay from ck0 to ck0r falls from 852.1 to 655.8 ps along the ramp. The file is the one that bench
   ``drift`` wrote at ss in the CI script's run of commit 39afbce.

.. figure:: layout_ctle.png

   The drawn CTLE (``layout/ctle.tcl``, ``make layout-png``): 204.5 x 200.1 um, DRC-clean and
   LVS-matched in ``signoff run signoff/ctle.toml``.

Energy per bit
==============

The analog lane's energy per bit is its supply current over the PRBS7 run on transistors (row
energy_lane, bench ``lane``). The logic's comes from the routed netlist's power at the word rate in
the flow's report (row energy_logic, bench ``flow``). Their sum is in the table under Results. The
architecture (section Power) budgets 19 mW (4.75 pJ) for the analog lane and 2.5 pJ for the logic,
against the specification's 10 pJ stretch row. With the phase rotator in the clock path the analog lane
takes 18.35 mW (4.59 pJ) at tt, 16.06 mW at ss and 20.91 mW (5.23 pJ) at ff (bench lane in the CI
script's run of commit 39afbce), against 14.3 mW at tt without it; release 2 budgets the rotator at 3 mW and the
analog lane, monitor slicers included, at 19.5 mW (5.0 pJ) at tt.

Limits of these results
=======================

- A PRBS7 run on transistors compares 272 or 288 bits, one 127-symbol period and more. It proves no low
  error rate, and ngspice's devices are noiseless in transient.
- Error rates come from the link model and are estimates, with the 1 mV rms noise and 2 ps rms
  jitter that they assume.
- Only the CTLE is drawn. The other blocks are schematic netlists with junction areas and
  estimated wire loads.
- The lane has no clock recovery. The sampling phase is the benches' choice, at the centre of the
  link model's eye.

.. include:: design_note.rst

.. include:: design_review.rst
