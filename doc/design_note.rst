Design note
===========

whipcord-rx follows the specification's block list. This note records where the implementation
departs from the specification or from its plan, and why. Figures quoted here name the run that
made them. All are from schematic netlists with junction areas and estimated wire loads (no block is
drawn yet), or from the link model where that is said.

Replica RC calibration
----------------------

The technique follows Roo et al., "A CMOS Transceiver Analog Front-End for Gigabit Ethernet over
CAT-5 Cables" (ISSCC 2001, paper 19.7, its LPF calibration section and Figure 19.7.5). A current Ic
charges C1 for one clk125 period T while kIc flows through R1, and one comparator weighs
Vc = Ic*T/C1 against Vr = k*Ic*R1. The paper sets Ic with a switched-capacitor integrator against a
reference voltage. Here Ic is a copy of a bandgap current V_BG/R_x, so Vr = k*V_BG*R1/R_x is flat
over process and temperature and no integrator is needed.

We set the zero of the CTLE instead of a filter cut-off. The numbers are:

- Rs = 2 Ru/7 (310 Ohm) between the CTLE's source nodes, with Ru = res_high_po W=1.41 L=3.5.
- The CTLE bank is grounded, from each source node to vss: Cside = (25 + 2*code) Cm, with Cm a MIM
  square of 5.21 um (57.5 fF). For differential signals this equals a floating Cs = Cside/2 between
  the sources, and the differential zero is 1/(pi*Rs*Cside).
- R1 = a*Rs with a = 7. C1 = (12 + code) Cm, a half copy of one side's bank (b = 2), with switches of
  the same width per unit of capacitance. k = kIc/Ic = 15/7, so k*a/b = 7.5 against the ideal
  pi*300 MHz*T = 7.54 for a grounded bank on each side.
- C0 of the bank is twice the replica's 12 Cm plus one unit. That half step centres the error of
  ccode, which is the lower code of rcode's dither pair.
- An 85 fF MIM on C1 stands for the CTLE's source-node junctions and wire, and for its bank switches'
  on-resistance. The on-resistance adds Ron*Cbit to the zero's time constant (about 5 %) and a
  current-charged C1 never sees it, so a fixed trim centres it.

We chose a grounded bank rather than a floating one because it matches the replica's grounded C1
device for device, and because every switch then has its source at vss. It costs four times the MIM
area of a floating bank.

kIc flows through R1 in every cycle, not only from chg to the compare. The zero-period known-answer
check then compares 0 V against Vr and reads "C1 too large" clearly. The comparator samples Vr on two
MIM plates while its inputs are held at vss, then moves one plate to Vc, so that a PMOS-input
StrongARM sees 0.8*(Vc-Vr) near 0 V at any temperature. Its input pair is 16 um^2 and its latch
L=0.5 at double width: an L=1 latch gave 16 mV of offset at ss, -40 C. The random offset is 2.3 mV
sigma over twelve mismatch samples (bench ``replica_known``).

The calibrated zero lies within -3.0 to +2.4 % of 300 MHz at every corner, both temperature ends and
every crossing. The corners are from ``signoff sim signoff/whipcord.toml ctlecal`` at each corner, the
crossings from ``benches/ctlecal.py`` by hand (schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - ccode
     - Zero after calibration (MHz)
     - Zero at code 15 held (MHz)
     - Vc / Vr (mV)
     - Replica current (uA)
   * - tt, -40 C / 125 C
     - 16 / 14
     - 299.6 / 293.3
     - 310.0 / 283.2
     - 419 / 415, 442 / 439
     - 303 / 299
   * - ss, -40 C / 125 C
     - 9 / 7
     - 301.5 / 302.5
     - 238.0 / 217.2
     - 411 / 406, 446 / 434
     - 264 / 262
   * - ff, -40 C / 125 C
     - 27 / 24
     - 295.7 / 292.1
     - 417.4 / 381.7
     - 422 / 422, 445 / 443
     - 356 / 351
   * - ff, 125 C, 1.71 V
     - 24
     - 291.0
     - 379.7
     - 433 / 432
     - 341
   * - tt, passives high / low
     - 8 / 26
     - 307.2 / 293.5
     - 231.2 / 402.6
     - 441 / 430, 429 / 425
     - 271 / 354

Every run reached cal_done after 28 decisions with both known answers right and no cal_fail. The
zero at the replica's own balance code equals the calibrated zero in every run. Its error budget,
term by term:

.. list-table::
   :header-rows: 1

   * - Term
     - Size
     - Source
   * - Code step (ccode is the lower code of the dither pair; half a step sits in C0)
     - +-2.4 % at the ss end (code 7), +-1.8 % at tt, +-1.3 % at the ff end; -1.1 to +0.5 % in the runs
     - 1/(C0 + 2 code + 2)
   * - Tail shunt
     - +0.25 % (ff) to +0.83 % (ss); +0.4 % trimmed at tt
     - ``benches/ctle_ac.sp``, tail output resistance 120 to 396 x Rs/2
   * - Comparator offset at Vr
     - systematic at most 1.0 mV (0.25 %); random 2.3 mV sigma, +-1.6 % at 3 sigma
     - ``benches/replica_tb.sp``; bench ``replica_known``, 12 seeds
   * - The replica's fixed load against the CTLE's (junctions, wire, switch on-resistance; trim)
     - -2.1 to +2.1 %, centred
     - ctlecal runs less the code step
   * - The fit
     - +0.4 % for a 20 GHz third pole; inside the row above
     - ``tests/test_fit.py``
   * - Total
     - measured -3.0 to +2.4 %; worst-case stack about +-6.6 %
     -

The worst-case stack exceeds the plan's +-6 % aim by 0.6 % at the ss end of the range. The largest
term that the replica cannot track is the bank switches' on-resistance, which grows with the
switched share of the bank.

The logic keeps two codes: rcode for the replica, which dithers freely, and ccode for the CTLE, the
lower code of rcode's dither pair, moved only when that pair moves and at a word boundary.

CTLE and termination
--------------------

The termination's res_high_po divider (two top and five bottom units, with MIM decoupling) sets the
input common mode at 5/7 vdd, 1.22 V at ss and 1.35 V at ff. A low-Vt pair (W=100 L=0.15) then
leaves at least 0.44 V across each cascoded tail at every corner and crossing. The tails' output
resistance is at least 120 x Rs/2, so the tail shunts the zero by less than 1 %. The source nodes
carry 2.0 to 4.9 % of Cside in parasitics.

RD is 4 Ru/27, 1.037 times Rs/2, so the DC gain is 1.037*x/(1 + 1.2*x) with x = gm*Rs/2, a ratio
of like resistor units to first order.

The tail runs at 12 times a V_BG/R_x reference (ib_ctle, 20 bandgap units) rather than the
constant-gm current of the first lane. The constant-gm current spans 64 to 173 uA over corners and
temperature, because it holds gm*R and so goes as 1/(mu*R^2). That compressed the outer levels by
11.7 % at ss, -40 C and would have scaled the CTLE to 4.5 mA at ff, 125 C. With V_BG/R_x the
product I*Rs, and with it the linear range, is the same everywhere (compression 2.4 to 4.4 %,
supply 2.04 to 2.84 mA). x then follows sqrt(mu*R), from 2.3 to 3.3, and the DC gain spans -3.2 to
-4.0 dB. The constant-gm core stays in the bias block for its start-up.

Threshold DACs and slicers
--------------------------

Each DAC steers 254 units of its V_BG/R_x current between two 2.5 Ru loads to vdd, for a 3.97 mV
step. Each side also sinks 66 fixed units, so its common mode is vdd - 0.19 V. The CTLE's output
drop is also V_BG times a ratio of Ru units, so the two common modes agree within +-0.9 mV at every
corner and crossing. The reference nodes carry 20 pF, and a code step settles in 125 ns. Over
temperature the step moves at most 0.67 % at any corner (bench ``dac_temp``).

Each slicer is a StrongARM with two input pairs on one tail. The signal pair has ten fingers of
W=1.12 L=0.15 and the reference pair eleven. At one common mode their gain ratio is the finger count,
1.1. The three slicers' own channel charge, drawn through the CTLE's outputs at the clock edge, takes
about 12 % of the signal. Against the signal as it arrives, the reference pair therefore weighs 1.24
to 1.29 over corners and crossings, so +-254 mV at the DAC reaches about +-318 mV at the input, 5 mV
a code. The ratio moves about 1.4 % per 10 mV of common-mode difference between the pairs, which is
why the DAC follows the CTLE's common mode. A 6 um tail keeps the pairs at moderate overdrive while
they integrate. The pair drains are precharged and equalised, and every reset switch is 2 um wide,
which leaves 0.2 mV of decision memory at ss.

The far error edge of an outer eye is the bottom of the +3 cloud. With levels 10 % high (far edge
237.6 mV) and a 3 sigma raw offset of 30 mV, the DAC voltage that the edge needs is 10.2 to 17.2 mV
inside 0.9 times the reach at every corner and crossing without mismatch (bench ``slicer``). Under
mismatch the DAC reach itself spreads, 218 to 274 mV over twenty samples at tt, because each DAC's
current comes from one W=5 L=0.5 PMOS copy in the bias block (about 4 % sigma). The budget formula
then reads negative in 6 of 20 samples, although the voltage that each sample's outer slicers need
(189 to 213 mV) stays inside that sample's own reach. Better matched copies in the bias block are
the fix; they stand in ``signoff/pending``.

Bias
----

A constant-gm core and a current-mode bandgap with pnp_05v5 devices share the start-up. The
bandgap's V_BG/R_x currents feed the six threshold DACs (10 uA each), the replica (20 uA) and, in
this revision, the CTLE tail reference (ib_ctle). R_x is built from the same Ru unit as the DAC
loads, R1 and Rs. The bias block's ports list ib_dac0 to ib_dac5 where the plan writes ib_dac[0..5].

Clocking and demultiplexing
---------------------------

One TSPC divider chain on ck0 makes 500 and 250 MHz. Phase-1 data is captured on the chain's own
500 MHz edges and phase-0 data on the 500 MHz clock retimed by a flip-flop on ck180, so no second
free-running divider can shift one phase against the other. The word holds eight consecutive symbols
with the oldest in d15/d14, which is a phase-1 decision. The chain's four start states rotate the
word by 0, 6, 4 or 2 symbols (bench ``demux``, every corner).

The logic
---------

The logic is SystemVerilog in ``rtl/``, one module a file: demux2, aligner, prbs_generator,
prbs_checker, cal, train, regs, reset_sync and the top, whipcord_logic.

Clocking and resets. The logic takes d on clk250's falling edge, 2 ns after its launch. clk125 comes
from a divider flop on clk250's rising edge. The 32-bit word is captured on clk125's rising edge,
with the older d word in the upper half. Each clock domain has a reset synchroniser that asserts at
once and releases on the second edge, and every output comes from a reset flip-flop.

Calibration loop. One decision takes a frame of 16 clk125 periods. cal_rst is high in phases 0 to 4
and 11 to 15, chg in phase 5 only (phases 5 and 6 for the two-period check, never for the
zero-period check), and cmpclk in phases 8 to 10. cmp is registered two periods after cmpclk rises
and applied in phase 11. The loop starts on bias_ok (synchronised) or after 1024 cycles. It runs a
known-answer pair first, then a five-step binary search, then +-1 steps. Each step is decided by a
window of four decisions (three of four move it, two against two hold), and the window is cleared
after each step. cal_done rises at the first reversal between adjacent codes, and ccode takes the
lower code of that pair. Afterwards ccode follows a new pair only after a net eight reversals there,
so a balance near an integer does not toggle the bank. It changes only on a clk125 edge, a word
boundary. cal_fail is raised on a wrong known answer (every 256 decisions), on 64 outward decisions
at code 0 or 31, or on no reversal within 512 decisions; it clears cal_done and freezes rcode and
ccode. cal_done comes about 4 us after bias_ok.

Alignment and reference. Decimating PRBS7 by two gives PRBS7 again, so the aligner locks a PRBS7
checker on the msb stream alone. It tries rotations 0 to 15 of {previous word, word}, 24 words each
and at most 48 attempts, then raises align_fail. Lock needs 16 clean words that each hold a one,
which rejects an all-zero lane. After lock the checker free-runs as the reference. The lsb reference
is the msb stream 64 symbols ahead, because s(2n+1) = s(2(n+64)) over a period of 127; it comes from
the same 7-bit state through a fixed XOR map.

Training. The logic sees msb = t1 and lsb = t0 xor t2 only, so each count isolates the slicer that
is swept:

1. Wait for cal_done or cal_fail, or go on with the held code after 16,384 cycles.
2. Sweep both middle slicers together over codes 0 to 127 and count msb ones over exactly 254
   symbols of each phase. t1 goes to the middle of the longest run of constant count between 96 and
   158. With no such run it stays at 64.
3. Wait 64 cycles for the codes to settle, then align.
4. Sweep t1 on msb errors, then t2 on lsb errors of reference symbols +1 and +3 with t0 held at
   code 0, then t0 on lsb errors of -3 and -1 with t2 held at 127.

Both phases are swept at once, each counted on its own symbol positions. At each code the logic
waits 64 cycles (the DAC settles in 125 ns), then counts 254 symbols a phase. The code is set midway
through the longest error-free run. No run, or a run reaching 0 or 127, raises that slicer's
train_fail and keeps its code from before the sweep. Training takes about 406 us after cal_done. If
alignment fails, all six train_fail bits are set with train_done.

Traffic. PRBS7 and PRBS31 checkers run on the aligned word once training is done. Each locks after
16 clean words and counts every bit error once, and drops lock after 4 words with 8 or more errors.

Registers (synchronous on clk125; read data one cycle after the address; other addresses read 0):

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x00
     - STATUS
     - R
     - [0] cal_done, [1] cal_fail, [2] align_done, [3] align_fail, [4] train_done, [5] prbs_lock,
       [13:8] train_fail (bit 8 = p0t0 ... bit 13 = p1t2), [19:16] rotation
   * - 0x01
     - CONTROL
     - R/W
     - [0] PRBS31 select; [1] write 1 clears both counters
   * - 0x02
     - CALIBRATION
     - R
     - [4:0] rcode, [12:8] ccode
   * - 0x04 to 0x09
     - P0T0 to P1T2
     - R/W
     - [6:0] code; a write overrides it
   * - 0x0A
     - ERRORS
     - R
     - bit errors, saturating at 2^32 - 1
   * - 0x0B, 0x0C
     - BITS_LOW, BITS_HIGH
     - R
     - 48-bit count of compared bits; reading BITS_LOW holds bits [47:32]

Link model
----------

The link model (``whipcord/model.py``) decides every symbol from the equations below, with every
parameter taken from transistor block runs made in the same bench run at the same corner
(``benches/lane.py``):

- a slicer's input is the sum, over the symbols around it, of the pulse per level unit at the CTLE
  code times each symbol's level, passed through the CTLE's static transfer (compression), plus the
  other phase's kickback, set by that phase's decisions on the previous symbol;
- a slicer decides 1 when its input less its offset exceeds its reference gain times its DAC output,
  at the sampling phase plus its aperture;
- gray gives msb = t1 and lsb = t0 xor t2, and the demux packs eight symbols into a d word, rotated
  by the divider chain's start state;
- the replica's comparator reads 1 when the charge of chg periods on C1(rcode) exceeds Vr.

The block runs are a replica scan at six codes (1/Vc interpolated between them), a DC table of the
DACs and a ramped static transfer of the CTLE, the pulse from the TX to the slicer inputs with the six
slicers as load, and a slicer run in which a successive-approximation servo on the pad drive finds
each threshold, hold steps measure the kickback and timed steps the aperture. The model bench then
runs the logic's calibration and training through cocotb on the model, and the lane bench runs the
corner's whole transistor deck on the codes and the sampling phase that this gives.

Eye figures are noiseless, over one PRBS7 period at the slicer clock instants, and measured by the
same code as the transistor lane's eye (``whipcord/eye.py``). The sampling phase is the centre of
the model's eye. Noise (1 mV rms) and jitter (2 ps rms), seeded, enter only long runs. The model and
the transistor lane agree within 3.9 % (tt), 0.1 % (ss) and 4.7 % (ff) on the smallest inner eye
(bench ``lane``). The model's slicer has no memory, while the transistor slicers at ss carry up to
about 6 mV of their recent decisions; the bench prints this as ``threshold_overlap_mv``. The
kickback that the lane's own waveform shows at tt (-2.3 mV against the other phase's decision) is
larger than the block runs give (-0.17 mV); the cause is not found, and the unit test that compares
them is kept as an expected failure.

Every deck of the bench runs with KLU and 1000 operating-point iterations, and with device bypass
off: with bypass, the bias block's pnp operating point fails at ff, -40 C.

Crossed corners
---------------

Each block's shortest bench was run once, by hand and outside CI, at the crossings that the
specification's ranges allow: ss at -40 C, ff at 125 C and 1.71 V, and typical transistors with high
and with low passives. All figures are from schematic netlists.

.. list-table::
   :header-rows: 1

   * - Block, figure (bench)
     - ss -40 C
     - ff 125 C 1.71 V
     - tt, passives high
     - tt, passives low
     - Budget
   * - term vcm, V (``term_rl.sp``)
     - 1.22
     - 1.22
     - 1.29
     - 1.29
     - about 1.2
   * - bias ok after the supply ramp, us (``bias_tb.sp``)
     - 1.07
     - 0.86
     - 0.99
     - 0.89
     - starts
   * - CTLE DC gain, dB (``ctle_ac.sp``)
     - -3.22
     - -3.98
     - -3.42
     - -3.61
     - -4 to -3
   * - CTLE peaking at 1 GHz, dB
     - 7.66
     - 6.73
     - 7.25
     - 7.27
     - 6 to 9
   * - CTLE tail voltage, V
     - 0.44
     - 0.59
     - 0.58
     - 0.56
     - at least 0.3
   * - CTLE DC outer level at the slicers, mV (estimate)
     - **266**
     - 222
     - 263
     - 226
     - 216 to 264
   * - replica balance code (``replica_tb.sp``)
     - 10
     - 25
     - 9
     - 27
     - 3 to 28
   * - calibrated zero, MHz (bench ``ctlecal``)
     - 301.5 (ss at -40 C)
     - 291.0
     - 307.2
     - 293.5
     - 264 to 336
   * - slicer threshold error after the search, mV (``slicer.py``)
     - 3.6
     - 2.6
     - 3.2
     - 4.9
     - at most 12
   * - slicer reference gain
     - 1.288
     - 1.253
     - 1.271
     - 1.263
     - 1.25 +- 5 %
   * - slicer 10 mV clock to q, ps (``slicer_tb.sp``)
     - **307**
     - 252
     - 250
     - 250
     - at most 300
   * - gray lsb delay, ps (``gray_tb.sp``)
     - **137**
     - 93
     - **103**
     - **103**
     - at most 100
   * - clock buffer rise, ps (``clkbuf_tb.sp``)
     - 48
     - pass
     - pass
     - pass
     - at most 60
   * - tspc_dff setup / hold, ps (``tspc_tb.sp``)
     - 114 / 27
     - 62 / 19
     - 77 / 20
     - 77 / 20
     - demux slack at least 100 over them
   * - tspc_div2 toggles at, GHz
     - 5
     - 7
     - 7
     - 7
     - at least 1.5

What failed at the crossings: the CTLE's outer level at ss, -40 C (266 mV against the plan's 264 mV,
an estimate from the DC transfer), the slicer's 10 mV delay at ss, -40 C (307 ps against 300 ps, and
343 ps at ss itself), and the gray cell's lsb delay (137 ps at ss, -40 C, 103 ps at the passive
crossings, against 100 ps). These are budgets of the plan, not rows of the specification; they stand
in ``signoff/pending``. The capture in the demux at 0.6 ns still leaves margin for 466 ps of slicer
and gray delay at ss.

Known departures from the plan's budgets
----------------------------------------

These figures miss the plan's block budgets, which are not limits of the specification, and stand in
``signoff/pending`` until they are met:

- Slicer 10 mV delay 343 ps at ss against 300 ps. Three attempts (a wider output stage, a larger
  latch, a 7 um tail) landed at 325 to 355 ps; a stronger tail would give the speed back at the cost
  of an offset above 10 mV.
- Gray lsb delay 123 ps at ss against 100 ps.
- The DAC reach under mismatch (see the slicer section).
- The zero's worst-case error stack, about +-6.6 % against the +-6 % aim.
