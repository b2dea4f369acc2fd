Design note
===========

whipcord-rx follows the specification's block list. This note records where the implementation
departs from the specification or from its plan, and why. Figures quoted here name the run that
made them. The CTLE is drawn (``layout/ctle.tcl``) and every signoff bench simulates its
capacitance-only extraction; the other blocks are schematic netlists with junction areas and
estimated wire loads. Each figure says which, or that it comes from the link model.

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
- The CTLE bank is grounded, from each source node to vss: Cside = (17 + 2*code) Cm, with Cm a MIM
  square of 5.21 um (57.5 fF). For differential signals this equals a floating Cs = Cside/2 between
  the sources, and the differential zero is 1/(pi*Rs*Cside).
- The bank is unit-decoded: 31 units of 2 Cm a side, unit i on when the code exceeds i, so that a
  code step switches one unit on each side (design review DR-5 and R2-3). Each unit's switch is
  driven by its own OAI21 of two row lines and one column line from a static predecoder of the
  five code bits, as in a current-steering DAC.
- R1 = a*Rs with a = 7. C1 = (8 + code) Cm, a half copy of one side's bank (b = 2), decoded the
  same way unit for unit, with switches of the same width per unit of capacitance. k = kIc/Ic =
  15/7, so k*a/b = 7.5 against the ideal pi*300 MHz*T = 7.54 for a grounded bank on each side.
- C0 of the bank is twice the replica's 8 Cm plus one unit. That half step centres the error of
  ccode, which is the lower code of rcode's dither pair.
- C1 carries what the drawn bank carries per unit, as estimates from the CTLE's extraction: 2.8 fF
  between the plates of each Cm beyond the kit's model, and 7.5 fF on each unit's bottom plate. A
  181 fF MIM (CT) on C1 stands for the CTLE's fixed source-node load (its extraction: about 296 fF
  a side, 148 fF at b = 2, less C1's own 42 fF) and for its bank switches' on-resistance. The
  on-resistance adds Ron*Cunit to the zero's time constant (about 5 %) and a current-charged C1
  never sees it, so a fixed trim centres it.

We chose a grounded bank rather than a floating one because it matches the replica's grounded C1
device for device, and because every switch then has its source at vss. It costs four times the MIM
area of a floating bank.

kIc flows through R1 in every cycle, not only from chg to the compare. The zero-period known-answer
check then compares 0 V against Vr and reads "C1 too large" clearly. The comparator samples Vr on two
MIM plates while its inputs are held at vss, then moves one plate to Vc, so that a PMOS-input
StrongARM sees 0.8*(Vc-Vr) near 0 V at any temperature. Its input pair is 16 um^2 and its latch
L=0.5 at double width: an L=1 latch gave 16 mV of offset at ss, -40 C. The random offset is 2.2 mV
sigma over twelve mismatch samples (bench ``replica_known``).

The calibrated zero lies within -4.6 to +3.1 % of 300 MHz at every corner, both temperature ends and
every crossing, on the extracted CTLE. The corners are from ``signoff sim signoff/whipcord.toml
ctlecal --corner tt,ss,ff``, the crossings from ``WHIPCORD_DRAWN=ctle python3 benches/ctlecal.py`` by
hand (the CTLE's extraction, the other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - ccode
     - Zero after calibration (MHz)
     - Zero at code 15 held (MHz)
     - Vc / Vr (mV)
     - Replica current (uA)
   * - tt, -40 C / 125 C
     - 15 / 13
     - 299.5 / 291.1
     - 299.5 / 272.9
     - 424 / 415, 445 / 439
     - 303 / 300
   * - ss, -40 C / 125 C
     - 8 / 6
     - 303.5 / 302.8
     - 234.4 / 213.2
     - 416 / 406, 450 / 434
     - 264 / 263
   * - ff, -40 C / 125 C
     - 26 / 23
     - 296.4 / 290.6
     - 394.4 / 359.9
     - 429 / 422, 450 / 443
     - 357 / 353
   * - ff, 125 C, 1.71 V
     - 23
     - 289.2
     - 357.9
     - 439 / 432
     - 343
   * - tt, passives high / low
     - 7 / 26
     - 309.2 / 286.3
     - 227.9 / 379.6
     - 446 / 430, 426 / 425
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
     - +-3.2 % at the ss end (code 6), +-2.1 % at tt (code 14), +-1.4 % at the ff end (code 25)
     - 1/(C0 + 2 code + 2), C0 = 17
   * - Tail shunt
     - +0.25 % (ff) to +0.83 % (ss); +0.4 % trimmed at tt
     - ``benches/ctle_ac.sp``, tail output resistance 120 to 396 x Rs/2
   * - Comparator offset at Vr
     - systematic at most 1.0 mV (0.25 %); random 2.3 mV sigma, +-1.6 % at 3 sigma
     - ``benches/replica_tb.sp``; bench ``replica_known``, 12 seeds
   * - The replica's fixed load against the CTLE's (junctions, extracted wire, switch on-resistance; trim)
     - about +-2.1 % on the schematic; not separated again on the extracted CTLE, where it is inside the measured totals
     - ctlecal runs less the code step
   * - The fit
     - +0.4 % for a 20 GHz third pole; inside the row above
     - ``tests/test_fit.py``
   * - Total
     - measured -4.6 to +3.1 % on the extracted CTLE; worst-case stack about +-7.4 %
     -

The worst-case stack exceeds the plan's +-6 % aim by 1.4 % at the ss end of the range, where the
code step is largest now that C0 is 17 Cm. The largest term that the replica cannot track is the
bank switches' on-resistance, which grows with the switched share of the bank.

The logic keeps two codes: rcode for the replica, which dithers freely, and ccode for the CTLE, the
lower code of rcode's dither pair, moved only when that pair moves and at a word boundary.

CTLE and termination
--------------------

The termination's res_high_po divider (two top and five bottom units, with MIM decoupling) sets the
input common mode at 5/7 vdd, 1.22 V at ss and 1.35 V at ff. A low-Vt pair (W=100 L=0.15) then
leaves at least 0.44 V across each cascoded tail at every corner and crossing. The tails' output
resistance is at least 120 x Rs/2, so the tail shunts the zero by less than 1 %. On the schematic
the source nodes carried 2.0 to 4.9 % of Cside in parasitics; drawn, they carry far more (see the
drawn CTLE).

RD is 4 Ru/27, 1.037 times Rs/2, so the DC gain is 1.037*x/(1 + 1.2*x) with x = gm*Rs/2, a ratio
of like resistor units to first order.

The tail runs at 12 times a V_BG/R_x reference (ib_ctle, 20 bandgap units) rather than the
constant-gm current of the first lane. The constant-gm current spans 64 to 173 uA over corners and
temperature, because it holds gm*R and so goes as 1/(mu*R^2). That compressed the outer levels by
11.7 % at ss, -40 C and would have scaled the CTLE to 4.5 mA at ff, 125 C. With V_BG/R_x the
product I*Rs, and with it the linear range, is the same everywhere (compression 2.4 to 4.4 %,
supply 2.04 to 2.84 mA). x then follows sqrt(mu*R), from 2.3 to 3.3, and the DC gain spans -3.2 to
-4.0 dB. The constant-gm core stays in the bias block for its start-up.

The drawn CTLE
--------------

The CTLE is the one block drawn, by one Magic script (``layout/ctle.tcl``, ``make layout``): the
kit's own device generators place every device and every wire is an explicit rectangle. It is
204.5 x 200.1 um (40,954 um^2, signoff's ``ctle.area_um2``), DRC-clean in the kit's KLayout deck and
in Magic's full rules, and matches its schematic in LVS (``signoff run signoff/ctle.toml``).

.. image:: layout_ctle.png

Floorplan. The bank (204.5 x 93 um) lies under the core and sets the width. The core is one column
about 108 um wide: the load resistors at the top, then the input pair, the degeneration resistors,
the cascodes and the tails, with the vcas bias beside them; sp and sn come down to the bank's top
corners on mirrored 2 um met4 wires.

Matching.

- Input pair: each device is four pieces of 4 fingers of 6.25 um, common centroid in two rows
  (A B B A over B A A B), a two-finger dummy at each row end, in a substrate ring.
- Loads RD1/RD2 and Rs (RSA/RSB): interleaved columns of the unit resistor with dummy stripes at the
  array ends; the outn and outp columns are staggered by 0.55 um, which took the outp-outn coupling
  from 40.6 to 19.7 fF.
- Tails and cascodes: interdigitated A/B with dummy fingers at each end.
- Bank: a 24 x 10 grid of MIM squares (pitch 8.3 x 8.0 um) with a ring of dummies (both plates to
  vss). A unit cell is 2 x 2 MIMs, P on one diagonal and N on the other, so that the two sides of one
  unit share a centroid. Four unit rows by eleven unit columns: eight switched columns, C0 in the two
  edge columns (symmetric about the centre, so its centroid is the array's), dummies in the centre
  column. Switches, unit gates and rails sit in a band under each unit row; the predecoder runs along
  the bottom edge. Top plates meet on one met4 wire per gap between MIM rows, P and N gaps
  alternating: a P and an N wire in every gap coupled sp to sn by 181 fF, alternate gaps by 48 fF.

What the extraction moved (capacitance only, ``signoff extract signoff/ctle.toml ctle``):

- Each source node carries about 296 fF of fixed load a side, counting its 57 fF to the other side
  twice for the differential zero: 134 fF to vss (wire, taps, pair source and 48 fF of C0's fringe),
  22 fF from the pair's source strips to the opposite drain, 11 fF to the tail, 16 fF to other nets.
  The schematic's estimate was 82 fF. Magic also puts 2.8 fF between the plates of every MIM beyond
  the kit's model (4.9 %), and an off unit's bottom plate carries about 15 fF, so a code step is
  6.5 % smaller than on the schematic.
- With the schematic's C0 of 25 Cm the code nearest 300 MHz fell from 15 to 10 at tt, 7 to 2 at ss
  and 27 to 21 at ff (ctle bench, extracted against ``--schematic``). C0 is now 17 Cm (the replica's
  8 Cm), which puts it at 14, 6 and 25.
- The replica is not drawn, so its schematic carries the same terms as estimates from this
  extraction (2.8 fF a Cm between the plates, 7.5 fF on each unit's bottom plate) and its trim CT grew
  from 85 to 181 fF. The calibrated zero on the extracted CTLE is 290.6 to 303.5 MHz over the
  corners at -40 and 125 C (``signoff sim signoff/whipcord.toml ctlecal --corner tt,ss,ff``).
- The plan's 5 % budget for source-node parasitics is missed by far: from the extracted terms above
  (296 fF fixed and about 15 fF for each unit off) they are about 18 % of Cside at the 300 MHz code
  at tt and 33 % at ss. The replica copies them term by term, so the calibration
  holds, but the wiring terms do not follow the MIM over process as the bank does; this stands in
  ``signoff/pending``.

.. list-table:: The CTLE alone at the code nearest 300 MHz (ctle bench: term and bias blocks in
   front, six slicers and 30 fF of wire behind), schematic against extracted
   :header-rows: 1

   * - Corner
     - Code (schematic C0 = 25, extracted C0 = 17)
     - Zero (MHz)
     - Boost at 1 GHz (dB)
     - DC gain (dB)
   * - tt
     - 15 / 14
     - 301.3 / 299.2
     - 7.21 / 7.11
     - -3.50 / -3.47
   * - ss
     - 7 / 6
     - 303.1 / 302.8
     - 6.66 / 6.38
     - -3.80 / -3.76
   * - ff
     - 27 / 25
     - 297.0 / 303.2
     - 7.60 / 7.46
     - -3.38 / -3.48

Boost falls 0.28 dB at ss: with the smaller C0 a larger share of Cside sits behind the bank
switches, whose on-resistance in series with each unit takes part of the unit's admittance at
1 GHz. The row holds with 0.38 dB to spare; wider switches would give it back at the cost of more
off-unit load.

In the lane at ss (bench ``lane``), the smallest inner eye at the slicer inputs is 124.9 mV and
374 ps on the extracted CTLE, against 123.2 mV and 391 ps in the previous revision, whose CTLE was
the binary-bank schematic with estimated wire loads; the eye's width shrank by 17 ps.

Threshold DACs and slicers
--------------------------

Each DAC steers 254 units of its V_BG/R_x current between two 2.5 Ru loads to vdd, for a 3.97 mV
step. Each side also sinks 66 fixed units, so its common mode is vdd - 0.19 V. The CTLE's output
drop is also V_BG times a ratio of Ru units, so the two common modes agree within +-0.9 mV at every
corner and crossing. The reference nodes carry 3.7 pF a side (two 30x30 um MIM), sized from the
slicers' kick on them (bench ``slicer``, 20 mismatch samples a corner): about 1 mV differential at its
peak, whose bound at the input, 1.25 times that, is 1.2 to 1.4 mV at tt, 1.0 to 1.2 at ss and 1.4 to 1.6
at ff, about a tenth of the 12 mV threshold budget. With the loads' 2.7 kOhm the time constant is 10 ns
at tt and 13 ns at ss, against the training's 512 ns a code. Over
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

The forwarded clock's pins ck0 and ck180 pass the phase rotator (below) and then one clkbuf each;
ck0b and ck180b, the buffered rotator outputs, clock the slicers and the demultiplexer. One TSPC
divider chain on ck0b makes 500 and 250 MHz. Phase-1 data is captured on the chain's own
500 MHz edges and phase-0 data on the 500 MHz clock retimed by a flip-flop on ck180b, so no second
free-running divider can shift one phase against the other. The word holds eight consecutive symbols
with the oldest in d15/d14, which is a phase-1 decision. The chain's four start states rotate the
word by 0, 6, 4 or 2 symbols (bench ``demux``, every corner). Bench ``demux`` times its decision
sources from one phase's slicers and Gray decoder behind clkbuf at the corner: msb or lsb valid 369,
498 and 280 ps after the buffered edge at tt, ss and ff, and changing 293, 381 and 227 ps after it; with
clkbuf on both clocks the least setup slack is 286, 185 and 347 ps and the least hold slack 502, 444 and
491 ps (by hand, schematic).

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

cal_rst's release and chg's rise leave on one clk125 edge, and the replica orders them itself
(design review R6-5). Its discharge switch takes rst AND NOT chg, so chg opens it through one gate
whichever edge reaches the pins first; its comparator reset takes chg OR rst with rst's fall held
by an RC (2.8 ns at ff, -40 C to 5.9 ns at ss, 125 C), so that a release before chg leaves no gap
for the coupling plate to meet C1. We chose this over the review's remedy, rst released a period
before chg: the replica resets its plates until chg ends and cannot hold that reset through a whole
idle period on its own (the zero-period check has no chg to end it), and a sample line of its own
would put the same one-edge question to that line's fall against chg's. Releasing rst a period early
with the replica unchanged moved the zero at tt, -40 C from 299.5 to 281.9 MHz. With the interlock,
rst 0.2 or 1 ns late or 1 ns early against the other outputs leaves ccode at 15 and the zero at
299.49 MHz at tt, -40 C (``benches/ctlecal.py --rst-skew``, extracted CTLE; Vc at the first code
within 0.02 %), and Vc at code 16 moves by at most 0.08 % for any skew within 2 ns either way
(``benches/replica_skew.sp`` at tt -40 and 125 C, ss and ff, schematic), against -16.7 to +6.6 % before.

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
through the longest error-free run. No run raises that slicer's train_fail and keeps its code from
before the sweep. A run reaching 0 or 127 raises train_fail too, but keeps a usable code: the run's
inner edge moved towards that end by half the widest full window seen (t1, then t2, then t0, both
phases), or the end code (design review R6-6: an outer level of 420 mV at a 110 mV eye leaves t2
clean from 107 to 127, and code 64 for both outer slicers would make every +-1 symbol's lsb wrong).
A code written through the register port before train_done ends the training with its flags. Training takes about 406 us after cal_done. If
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

The logic's flow
----------------

``flow/run.sh`` takes the RTL from source through the stock OpenROAD flow on sky130hd
(``flow/config.mk``, ``flow/whipcord.sdc``), then times the routed design in OpenROAD, one Liberty
corner a session with the SDC's 5 % derate (late 1.05, early 0.95), and reports its power at
tt_025C_1v80 (bench ``flow``).

- Corners. The kit has no sky130hd view at 1.71 V or 125 C. ss_100C_1v60 bounds the slow end (a
  supply 110 mV lower slows a cell by 30 to 45 %, more than the missing 25 C of temperature moves
  it), ff_n40C_1v95 the fast end. The flow repairs setup and hold at both (CORNERS = slow fast).
- Clocks. clk250 (4 ns) comes with d; the first rank takes d on its falling edge, 2 ns after the
  transistor demux launched it. clk125 = clk250 / 2 from a divider flop, which drives a kept
  sky130hd clock buffer (``rtl/demux2.sv`` under SKY130HD, which only the flow defines); the
  generated clock is created on that buffer's output, since one on the flop's own output stops the
  clock tree builder. The SDC is read again once the tree is built, and timing repaired then.
- Timing fixes. The PRBS checkers' reference word is now a register loaded with its history, so that
  the error count starts at a register: the generator, the comparison and the 32-bit ones count in
  one clk125 period had missed 8 ns at the slow corner by 0.24 ns (``doc/failures``). The checker
  behaves the same cycle for cycle. Synthesis aims abc at 4 ns, and adders go through abc.
- Power activity: d[15:0] at 0.5 transitions a clk250 period (PRBS data), cmp at 0.125 a clk125
  period, other inputs static; energy a bit = power / 4 Gb/s.

One extraction serves both corners (the flow's nominal rules).

The flow's cost
~~~~~~~~~~~~~~~

In the release run the flow took 2418 CPU-s and about 18 minutes on four threads beside the other
benches, and it ends the CI's run alone. Both runs below are ``SIGNOFF_DIR=... bash flow/run.sh`` by
hand on two threads, beside other runs on the machine (a load of 5 to 8 on its 8 cores): before, the
flow of commit d70285c unchanged but for its thread count; after, the flow as it now stands. In
brackets, the same flow as ``signoff sim signoff/whipcord.toml flow`` (commit 0f086b2), whose figures
were the same to the last digit: the CPU time of the same work moves by a fifth with the machine's load.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - CPU-s (``cpu_s``), wall time
     - 2205.6, 20.3 min
     - 1128.9, 11.6 min (950.2, 9.6 min)
   * - detailed routing (CPU-s, wall s)
     - 1598, 834
     - 723, 401
   * - global routing (CPU-s, wall s)
     - 389, 211
     - 239, 142
   * - route violations
     - 0
     - 0
   * - setup slack, slow and fast (ns)
     - 0.2074, 1.2874
     - 0.0744, 1.1475
   * - hold slack, slow and fast (ns)
     - 0.2999, 0.0941
     - 0.2575, 0.1050
   * - energy (pJ a bit)
     - 0.2901
     - 0.3517
   * - hold buffers; placement's buffers; port buffers
     - 72; 407; 164
     - 69; 439; 164
   * - antenna diodes (after detailed routing)
     - 3 (1)
     - 48 (2)

Where it went, before: the pin access analysis of the cells ran three times, 4.2 CPU-minutes each
(at global routing, at detailed routing, and again in the second detailed route that the one antenna
diode inserted after detailed routing called for); detailed routing's first pass left 1,849
violations, mostly met1 shorts and spacing beside the cells' pins, and took six more passes
(15.9 CPU-minutes in all), one of them 6.3 CPU-minutes on the last nine. What changed (``flow/config.mk``,
each with its reason beside it):

- Every cell padded by a site on each side: the first pass left 1,320 violations and four more
  passes ended at none (7.3 CPU-minutes in all), and the pin access, with no abutting cells to
  fit together, took 2.3 CPU-minutes a run. The wires are longer: 0.13 ns less setup slack at the
  slow corner.
- Detailed routing takes the access points that global routing's pin access stored in the database
  (``-no_pin_access``); on the unchanged flow's global route its first pass left the same 1,849
  violations, layer by layer. A route after an antenna repair still runs its own
  (``flow/post_drt.tcl``): with ``-no_pin_access`` after a diode was inserted the router stopped.
- Antennas: a diode on each input port's net before global routing (``flow/pre_grt.tcl``) and one
  repair at a 30 % margin after it. Detailed routing still found one to three nets breaking the rule
  in every run made (``doc/failures``), so the second route stays, at about 245 CPU-s and 2.2 minutes.
- No per-step metrics reports; two threads, whose waiting threads sleep (``OMP_WAIT_POLICY``): on
  four beside the other benches the global placement alone took 219 CPU-s, against 50 on two.
- Tried and not kept: global placement without its timing-driven repair. Its own cost fell from 34
  to 9 CPU-s, but the repair after the tree had four times the setup endpoints to repair (260) and
  the slow corner's setup slack fell to 0.022 ns, for 1362 CPU-s in all (beside a probe run).

Hold buffers: 72 before, 69 after, all dlygate4sd3_1 on the 32 paths from demux's falling-edge rank
to the clk125 word register. These are needed: clk125 reaches the word register 4.2 ns after clk250
at the slow corner (the divider flop, the kept clkbuf_2 and the tree), so the word's hold check
against a rank that clk250's falling edge updates 2 ns after the rising one is about 0.9 ns short
without them. The flow repairs them to more than that (1.08 ns of hold slack at slow, 1.50 at fast,
before), since with both corners in one session it times the fast corner with the slow corner's
latency up to the divider (its hold slack there read -0.41 ns after the repair). The other
timing-repair buffers are the global placement's (on nets the timing-driven placement rebuffers), the
port buffers, and about 20 from setup repair.

Link model
----------

The link model (``whipcord/model.py``) decides every symbol from the equations below, with every
parameter taken from transistor block runs made in the same bench run at the same corner
(``whipcord/blocks.py``, called by ``benches/lane.py`` and ``benches/drift.py``):

- a slicer's input is the sum, over the symbols around it, of the pulse per level unit at the CTLE
  code times each symbol's level, passed through the CTLE's static transfer (compression), plus the
  other phase's kickback, set by that phase's decisions on the previous symbol;
- a slicer decides 1 when its input less its offset exceeds its reference gain times its DAC output,
  at the sampling phase plus its aperture;
- gray gives msb = t1 and lsb = t0 xor t2, and the demux packs eight symbols into a d word, rotated
  by the divider chain's start state;
- the replica's comparator reads 1 when the charge of chg periods on C1(rcode) exceeds Vr;
- the board coupling is a first-order high-pass of its own on the symbol stream: the wander
  w[n] = w[n-1] e^(-T/tau) + G (1 - e^(-T/tau)) a[n-1], with the level a in level units, tau and the
  low-frequency gain G from an ac run of TX, coupling, channel, term and CTLE at the corner
  (``whipcord/coupling.py``), is taken off each slicer's input before the CTLE's compression.

The block runs are a replica scan at six codes (1/Vc interpolated between them), a DC table of the
DACs and a ramped static transfer of the CTLE, the pulse from the TX to the slicer inputs with the six
slicers as load, and a slicer run in which a successive-approximation servo on the pad drive finds
each threshold, hold steps measure the kickback and timed steps the aperture. The model bench then
runs the logic's calibration and training through cocotb on the model, and the lane bench runs the
corner's whole transistor deck on the codes and the sampling phase that this gives.

Eye figures are noiseless, over one PRBS7 period at the slicers' decision instants (the clock
crossing plus each slicer's aperture, design review R6-4), and measured by the same code as the
transistor lane's eye, which the lane reads at the same instants (``whipcord/eye.py``). The decision
instant is placed at the centre of the model's eye, and the clock one aperture before it; both
benches print decision_instant_ps and eye_centre_ps. The board coupling is 100 nF a side (the
datasheet's requirement; 10.3, 11.2 and 9.6 us at tt, ss and ff), and the PRBS7 eye includes its wander
as the periodic steady state (about 2 mV of shift at ss, under 0.2 mV of ripple). Noise (1 mV rms) and jitter (2 ps rms), seeded, enter only long runs. The model and
the transistor lane agree within 2.7 % (tt), 1.8 % (ss) and 1.9 % (ff) on the smallest inner eye, both read
at the decision instants (bench ``lane``, ``signoff run --release`` of commit b51b671). The model's slicer has no memory, while the transistor slicers at ss carry up to
about 6 mV of their recent decisions; the bench prints this as ``threshold_overlap_mv``. The
kickback that the lane's own waveform shows at tt (-2.3 mV against the other phase's decision) is
larger than the block runs give (-0.17 mV); the cause is not found, and the unit test that compares
them is kept as an expected failure.

Every deck of the bench runs with KLU and 1000 operating-point iterations, and with device bypass
off: with bypass, the bias block's pnp operating point fails at ff, -40 C.

The drift run
-------------

The specification's drift scenario runs on the model with both loops of the logic running (bench
``drift``, ``benches/drift.py`` with ``whipcord/drift.py`` and ``tb/drift_bench.py``). At each corner's
process and passives the junction temperature ramps from -40 to 125 C and the supply from 1.71 to
1.89 V together, over the 25 ms that 1e8 bits take at 4 Gb/s.

- Parameters. The block runs of the model bench (replica, DAC table and static transfer, pulses,
  slicers) are made in the same bench run at three points: -40 C 1.71 V, 42.5 C 1.80 V and 125 C
  1.89 V, three processes side by side. Every parameter, pulses included, is interpolated
  piecewise linearly in the ramp fraction. The replica's balances at the three points give the CTLE
  codes that the calibration can visit; pulses run at the two ends of that span (one code more each
  side) and the codes between take the pulse interpolated linearly in the code, which missed the
  simulated pulses by at most 0.064 mV at tt (``whipcord/blocks.py``, ``interpolated_pulses``).
- The clock path is the lane's. The slicer run's clock_to_sample drives the clkbufs from the pins;
  in the lane the phase rotator stands before them, and its delay outside its loop (tap inverters,
  multiplexers, interpolator, output latch) follows the supply and the temperature. At each point
  the rotator is locked at code 0 with its clkbufs and their loads (``whipcord/blocks.py``,
  ``rotator_lock``), and each point's clock_to_sample moves by its delay from the pins' ck0 to
  ck0r less that at the first point, where the training places the phase
  (``whipcord/drift.py``, ``lane_clock_path``).
- Training at the ramp's start (design review DR-2). The logic (RTL in Verilator) calibrates and
  trains on the first point's model, then holds its six threshold codes for the whole ramp.
- Both loops. The calibration keeps deciding on the interpolated replica comparator, with 1 mV rms
  of comparator noise, about 196,000 decisions over the ramp; ccode from the RTL steps the model's
  CTLE at the word boundary where it changes.
- A code step (design review R2-3). The symbols that arrived before the step keep their own code's
  pulse tails (the linear part of the switching transient); the charge that the switched unit brings
  from its last switching is taken as the unit's share of the side capacitance times the whole
  outer-to-outer swing, decaying with the zero's time constant and subtracted from every slicer's
  margin with the worst sign (21 mV at tt, 32 mV at ss).
- Replay (design review DR-9). The model computes blocks of 2^16 clk250 cycles in numpy, which the
  bench replays into the RTL from a memory; Python wakes once a block and once a calibration
  decision. The RTL's own PRBS31 checker counts errors and bits, and the model's own count of wrong
  decisions over the same words must agree, or the bench fails.
- Decisions carry 1 mV rms noise and 2 ps rms jitter, seeded. The rate estimate is the mean over the
  ramp of each slicer's Q(margin / sigma) per bit: an estimate of the model, with that noise and
  jitter assumed, not a measurement.

The timed 1e6-bit run (DR-9) at tt, by hand, took 1194 CPU-seconds of block runs and 17 CPU-seconds
of replay in Icarus; in Icarus the 1e8-bit replay would have taken 7 to 16 CPU-minutes, so the drift
replays in Verilator (about 2 CPU-minutes for 1e8 bits), while the logic bench and the training of the
model and lane benches stay on Icarus. In ``signoff run --release`` of commit b51b671, with the board
coupling's wander (100 nF a side) over the whole PRBS31 stream, at tt, ss and ff: 0 errors in
100,662,720 bits each; peak wander at the slicer inputs 7.3, 7.6 and 6.8 mV; least noiseless margin
30.0, 17.0 and 24.3 mV; ccode 15 to 13, 8 to 6 and 26 to 23; 1737, 1679 and 1723 CPU-seconds under the
run's load (the coupling's ac run added at each point), against the architecture's 10 CPU-minutes a
corner (listed in ``signoff/pending``).

With the lane's clock path (the rotator's delay change in clock_to_sample; ``signoff sim
signoff/whipcord.toml drift`` by hand at each corner, commit 39afbce, model) the ramp fails. The rotator's
delay from the pins' ck0 to ck0r at code 0 falls along the ramp from 667.1 to 576.8 and 522.2 ps at tt,
852.1 to 733.3 and 655.8 ps at ss, 527.4 to 456.8 and 414.1 ps at ff, so the sampling instant comes
145, 196 and 113 ps earlier at the hot end while the data's eye stays. At tt 43,970 PRBS31 errors in
100,662,720 bits (least noiseless margin -16.3 mV); at ss the RTL's checker loses its lock under the
errors (1,578,094 counted against the model's 2,498,098; margin -93.8 mV) and the bench stops on the
disagreement; at ff 0 errors, margin 10.1 mV against 23.3 mV without the change. The delay outside
the loop (input and tap inverters, multiplexers, interpolator, output latch) is not held by the loop:
bench rotator gives -15.4 ps per 10 mV at tt. At ss the drift splits into the interpolator's mixing
edge (-74.9 ps), the chain from x0 to ck0r (-80.4 ps) and the tap inverter, pass gates and mux buffer
(-54.1 ps) (node crossings of the lock run at the ramp's ends, by hand). Its repair is not built; rows
drift_errors, drift_bits and drift_ber stand in ``signoff/pending`` (``drift-rotator-clock-path.md``).

ccode is meant to change a few times over the ramp (architecture, calibration loop). It changes 10
times at tt and 14 at ss, with 8 and 12 reversals: near each whole-code crossing of the balance the
comparator's 1 mV noise moves rcode over three codes for thousands of decisions, and eight net
reversals at a new pair are reached more than once. No step caused an error without the rotator's delay
change, but each takes part of a slicer's margin for a few symbols (the least noiseless margin over the ramp at ss fell at a code step
in the release run of cdad0b4, before the wander was modelled). This stands in ``signoff/pending`` and in the design review (R5-1).

Crossed corners
---------------

Each block's shortest bench was run once, by hand and outside CI, at the crossings that the
specification's ranges allow: ss at -40 C, ff at 125 C and 1.71 V, and typical transistors with high
and with low passives. The rows that say extracted were run again on the drawn CTLE's extraction
after the bank was unit-decoded and its C0 lowered (``signoff sim signoff/ctle.toml ctle --at ...``
for ss and ff, ``benches/run.py benches/ctle_boost.sp --passives`` with ``WHIPCORD_DRAWN=ctle`` for
the passives, and ``benches/ctlecal.py`` the same way); the extraction is Magic's nominal one at
every crossing, and the other blocks are schematic netlists. The other rows are from the schematic
of the previous revision.

.. list-table::
   :header-rows: 1

   * - Block, figure (bench)
     - ss -40 C
     - ff 125 C 1.71 V
     - tt, passives high
     - tt, passives low
     - Budget
   * - term vcm, V (``term_rl.sp``, now ``rl.sp``)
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
   * - CTLE alone, extracted: code nearest 300 MHz; boost at 1 GHz, dB (bench ``ctle``)
     - 8; 7.45
     - 21; 6.38
     - 8; 7.15
     - 24; 7.11
     - boost at least 6 (row ctle_boost)
   * - CTLE alone, extracted: DC gain, dB (bench ``ctle``)
     - -3.12
     - **-4.21**
     - -3.40
     - -3.57
     - -4 to -3
   * - replica balance with the extracted CTLE (``benches/ctlecal.py``)
     - 8.6
     - 23.7
     - 7.9
     - 26.0
     - 3 to 28
   * - calibrated zero on the extracted CTLE, MHz (``benches/ctlecal.py``)
     - 303.5
     - 289.2
     - 309.2
     - 286.3
     - 264 to 336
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

On the extracted CTLE the DC gain at ff, 125 C, 1.71 V is -4.21 dB against the plan's -4 to -3 dB
(listed in ``signoff/pending``); the boost, the replica's balance and the calibrated zero hold at
every crossing. What failed at the crossings in the previous revision: the CTLE's outer level at ss, -40 C (266 mV against the plan's 264 mV,
an estimate from the DC transfer), the slicer's 10 mV delay at ss, -40 C (307 ps against 300 ps, and
343 ps at ss itself), and the gray cell's lsb delay (137 ps at ss, -40 C, 103 ps at the passive
crossings, against 100 ps). These are budgets of the plan, not rows of the specification; they stand
in ``signoff/pending``. The capture in the demux at 0.6 ns still leaves margin for 466 ps of slicer
and gray delay at ss.

The phase rotator (rows met at tt and ss, not at ff)
----------------------------------------------------

Release 2's phase rotator (``xschem/rotator.sch``, 693 devices, ports ``ck0 ck180 ck0r ck180r
p6..p0 pd vdd vss``) is a delay-locked line of four pseudo-differential current-starved stages on
ck0/ck180 (eight taps over one period; a fifth stage on each rail loads the detector's last tap as
the first is loaded), an inverter of twice the minimum on every tap before the even and odd tap
multiplexers, and its control voltage from a sampled bang-bang detector (a4 against b0, sampled on
the line's tap b2) into a 3.2 pF MIM filter; two binary-weighted interpolators (code and code + 64,
so ck180r stays half a period from ck0r); the code registered on x0's crossing, and the unit selects
registered again on x1's crossing for x1's units, so that each interpolator's weights change in its
own quiet window; and a set-reset output latch set and reset by pulses of 163 ps at ff to 285 ps at
ss. What each change fixed is in ``doc/failures/rotator-*.md``.

Start and lock
~~~~~~~~~~~~~~

Nothing in the loop keeps a state of its own through a start. A hold is raised while pd is high,
while no ck0 edge has come for some 30 ns (a clock stopped high or low, or not started yet) and
while the line's tap b2 passes no edge (a line that has stopped with the clock running). Each
watchdog is a node charged by a short pulse at every rising edge and drained by a fixed current,
so it is low through the supply's ramp too and rises 4 to 13 ns after the first edges. While the
hold is high, vctrl is preset to the rail (the line's fast end), the sampler reads down (slow the
line), both register clocks are held low with the registers pulled to code 0, and the output latch
holds ck0r low and ck180r high. The pumps are mirrored from a fixed reference (100 kOhm of xhigh
poly into a diode, about 10 uA at tt), not from the line's bias, so they pump whatever vctrl holds.
The fine pump carries about 0.9 uA at tt; an acquisition latch, set by the hold and cleared by the
detector's first up decision, adds a coarse pump of about 30 uA down until then.

From the preset the loop locks on one period only. At its fast end the line's four stages are
shorter than half a period at every corner and crossing run, so a4 leads b0 and the detector reads
down: at the hold's release a4 led b0 by 61 ps (ss) to 229 ps (ff), and by 65, 116 and 161 ps at
ss, tt and ff at -40 C and 1.71 V (bench rotator_relock's ramp, by hand). The arbiter pairs each a4
edge with the nearer b0 edge, so the loop slows the line until a4 meets the next b0, half a period
on; the coarse pump stops at the first up decision, just past that point, and the fine pump settles
the rest. A lock on two periods would need the four stages to pass one and a half half-periods,
beyond the first up decision, and would put ck180r on ck0r, which the lock test reads.

The sampler stays on the line's own tap b2, although the loss of the line is then left to the
watchdog: the NAND arbiter holds its decision only while both inputs are high, and b2 lies two
stages after b0 wherever the line's speed puts the race. Sampled on the incoming clock, the fast
line at ff read up and the loop sat at the rail (``rotator-start-sampler-clock.md``).

Bench ``rotator_relock`` (``benches/rotator_start.py``, ``make rotator-start``) starts the rotator,
with a clkbuf and 130 fF behind each output, in the ways the datasheet allows, at each corner and (row
rotator_start_cold) at -40 C and 1.71 V with each corner's process: the supply's 10 ns ramp with the
clock running; the operating point with both pins low and the clock from 0.2 ns; the ramp with both
pins low for 8 us, then the clock; and, in that run, a stop of 1 us (ck0 resting high at ss and at the
cold crossings of tt and ff, low elsewhere) and the clock's return with no reset. Each case is judged
180 ns after its clock (re)starts, over 20 periods: ck0r rises every period, ck180r follows it by 500 +-
10 ps, and the detector's error (a4 against b0) stays within one code step; the stop's relock time (row
rotator_relock) uses half a code step. The three runs go side by side. The ramp and the operating point
step at up to 25 ps; the absent run at up to 1 ns through its idle microseconds and, while the clock
runs, at 50 ps through a source's breakpoints, which read the lock, vctrl and ck180r's spacing as 25 ps
does (at tt: 128.3 against 129.3 ns, 1.055 against 1.056 V, 497.8 to 501.6 against 499.6 to 499.9 ps)
for about half as much CPU again. A 1 ns step alone read the spacing 17 ps off, and at ss, -40 C, 1.71 V
it took the detector's first decisions as up and stopped the coarse pump at once.

Bench ``rotator`` (``benches/rotator.py``, ``make rotator``): pd released at 20 ns with the clock
running and pcode 0; the run pauses every 20 periods and stops 70 periods after vctrl has moved by less
than 8 mV between two pauses twice running. The lock time runs from pd's release to the first detector
edge after which a4 stays within half a code step (3.9 ps) of b0 to the end, with ck180r 500 +- 10 ps
after ck0r there; the dither is the detector's peak-to-peak error over the last 50 ns. Then one session:
one transient that starts locked (``whipcord.rotator.locked_ic``), holds code 0 for 8 ns and then steps
up through all 128 codes to 0 and back down, one code a period, and an alterparam rerun of 8 ns at code
0 at vdd + 10 mV for the supply sensitivity. The power is the rotator's supply over the stepping, and
the INL each code's delay (the mean of both sweeps) against their best straight line. Every run's
largest time step is 25 ps. Figures by hand on the schematic, the three corners side by side with other
runs (a load of 8 to 10 on 8 cores):

.. list-table::
   :header-rows: 1

   * - corner
     - steps (ps)
     - INL (ps)
     - narrowest pulse (ps)
     - ck180r after ck0r (ps)
     - duty at clkbuf (%)
     - lock (ns)
     - dither (ps)
     - power (mW)
     - ps per 10 mV
     - CPU-s
   * - tt
     - 3.70 to 11.34
     - 8.18
     - 474.8
     - 496.6 to 507.9
     - 46.5 to 48.1
     - 139.8
     - 1.48
     - 4.10
     - -15.4
     - 755
   * - ss
     - 2.47 to 10.35
     - 6.42
     - 478.7
     - 495.7 to 503.4
     - 46.4 to 47.8
     - 90.8
     - 0.20
     - 3.81
     - -12.8
     - 628
   * - ff
     - -0.38 to 15.45
     - 14.38
     - 475.5
     - 493.3 to 512.5
     - 46.4 to 48.8
     - 112.8
     - 3.06
     - 4.51
     - -15.7
     - 1060

Rows rotator_step, rotator_glitch and rotator_lock are met at every corner. At ff the smallest step
(-0.38 ps), the INL at every corner (the interpolator's units are full-rail tristate inverters, design
review R8-2), the dither at ff and the power at tt are not; they stand in ``signoff/pending``. While the
code steps at ff, ck180r follows ck0r by up to 512.5 ps, beyond the plan's 500 +- 10 ps; locked at
code 0 it follows by 499 to 502 ps at every corner and crossing of bench rotator_relock.

The rotator in the lane
~~~~~~~~~~~~~~~~~~~~~~~

The rotator sits between the forwarded clock's pins and the two clkbufs in ``spice/whipcord_rx.spice``
(ports p6..p0 after r4..r0). The lane bench (``whipcord/blocks.py``, ``rotator_lock`` and
``rotator_place``) holds the pins' ck0 rising mid-edge at whole nanoseconds, with the TX's even
launches, and picks the code, as it picked the clock source's delay before, so that ck0b crosses at
START plus the model's phase:

- a lock run of the rotator with its clkbufs and 110 fF behind each (bench rotator's load), pins driven
  as in the lane, pcode 0 and pd released at 20 ns, beside the other block runs: from pd's release it
  pauses every 10 ns and stops 20 ns after vctrl has moved less than 2 mV between pauses three times
  running (at most 600 ns); vctrl is the mean of its last 10 ns and the delay at code 0 that of its last
  edges;
- a held run of 8 ns at the code that the delay at code 0 and the nominal step of 1/128 ns give, from
  the locked vctrl, with the lane's 7.5 ps largest step; where its delay misses by more than half a
  step, a second held run at the code that the miss points to, and the nearer kept;
- the held runs and the lane deck start the rotator locked (``whipcord.rotator.locked_ic``): vctrl by
  .ic at the locked value, the watchdog nodes ok and okl high and the acquisition latch low, since with
  the pins static at the operating point the watchdogs would read the clock as lost and preset vctrl;
  and the rest as a hold leaves it: the registers' last stages at code 0, the detector's sampler at
  down and the output latch reset, since with their clocks static those dynamic nodes float at the
  operating point (at ss they sat near 0.8 V and x0 never crossed);
  pcode is 0 at the operating point, the logic's reset value, and moves to the placed code 0.2 ns in,
  before the pins' first edge.

Four things failed on the way, each with its note: pcode at its code from the operating point left
the rotator's outputs stuck at ss (``lane-rotator-start-code.md``); the lock test taken from bench
rotator let the lock run stop while vctrl still slewed at ss, and the lane's sampling instant moved
18 ps over its run (``lane-rotator-lock-test.md``); and the rotator's first edges from its operating
point came up to 236 ps off their place, so the words are now compared from 12 ns after START plus the
phase, and the run is 16 symbols longer, 168, to compare 272 bits or more (``lane-rotator-first-edges.md``,
``lane-word-count.md``); and the locked start with the registers left to the solver never toggled at
ss (``lane-rotator-locked-start-registers.md``). At ff the lane deck's operating point needs ``rshunt`` (1 Tohm a node) as the slicer run does
(``lane-rotator-ff-operating-point.md``).

Bench lane on the extracted CTLE and the other blocks' schematics in the CI script's run of commit
39afbce (the rotator with its start-up hold, the locked start above):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - locked vctrl (V); pcode; held run's miss (ps)
     - 1.0575; 5; 4.0
     - 1.1833; 101; 2.3
     - 1.0123; 29; 0.2
   * - sampling instant against its place in the lane (ps, median)
     - +3.3
     - +1.3
     - +0.7
   * - PRBS7 errors of bits; ccode step run
     - 0 of 272; 0 of 272
     - 0 of 288
     - 0 of 288
   * - smallest eye (mV, ps); agreement with the model
     - 107.95, 398; 2.83 %
     - 121.88, 372; 1.69 %
     - 84.60, 409; 1.60 %
   * - lane power (mW)
     - 18.35
     - 16.06
     - 20.91
   * - PRBS7 deck CPU-s; bench cpu_s
     - 611; 1559
     - 688; 1160
     - 753; 1186

Without the rotator the lane took 14.3 mW at tt; the rotator adds about 4.0 mW (its bench: 4.10 mW
while the code steps). The sampling instant lands within half a code (3.9 ps) of its place, though
the held runs load each clkbuf with 110 fF where the lane hangs three slicers, the demultiplexer's
flip-flops and their wire on it.

The CI's cost
-------------

Every command bench prints its CPU time as ``cpu_s`` (its own process and every child it waited for,
``whipcord/cpu.py``), and each ngspice deck of the block runs and the lane its own as
``deck_NAME_cpu_s`` (wait4 on that run). The decks ``rl`` and ``dac_temp`` end with ``rusage time``, whose
``Total analysis time (seconds)`` line (the analyses alone) stands for theirs. ``.ci/run`` prints every
run's time after the signoff runs, with the sum and the wall time (``whipcord/cputable.py``); a bench
that printed none is listed with ``?`` and fails the CI.

The CI script with ``--release``, on a clean clone with an empty HOME and 8 cores, before and after the
cuts below (CPU-minutes of the bench runs by bench, from the script's table; under the CI's own load):

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - bench runs
     - lane, drift, slicer (and its fault), model, flow, ctlecal, startup (and its fault), rotator
   * - commit b51b671
     - 3870 s
     - 357.3 CPU-min, 131 runs
     - 71.6, 85.6, 55.6 (18.6), 23.5, 40.3, 21.9, 8.4 (11.4), not in signoff
   * - commit db99e7c
     - 3032 s
     - 282.8 CPU-min, 134 runs
     - 59.4, 54.9, 41.7 (17.0), 15.8, 15.7, 12.3, 4.8 (7.0), 35.3
   * - commit 01ab3ac (the rotator in the lane)
     - 5712 s
     - 507.5 CPU-min, 117 runs and one timed out
     - 120.1, 83.8, 88.7 (7.3), 23.7, 29.7, 21.3, 10.5 (16.5), 67.3

The run of 01ab3ac took about 9 minutes before signoff started; the lane's three corners took 46 to 54
minutes each under its load (9 to 17 on 8 cores), and the rotator bench, which started 34 minutes into
signoff, 26 to 36. Benches whose code had not changed since db99e7c took 1.5 to 2.2 times their CPU of
that run (slicer 88.7 against 41.7 CPU-minutes, drift 83.8 against 54.9, flow 29.7 against 15.7).
Bench demux at tt alone on the same machine afterwards (``signoff sim``, a load under 1, commit 23e8a67)
took 231 CPU-s and 3.9 minutes, against 120 to 162 CPU-s by hand in earlier runs: the machine that made
this run runs the same decks about 1.5 to 1.9 times slower. Its last 20 minutes shared the machine with four runs of commit 0ed1856 by hand (the
lane at three corners and the ctle configuration). The ctle configuration's CTLE bench timed out at ff
(20 minutes then; 60 since). The wall time is far over the 50 minutes aimed at (``signoff/pending``,
ci_wall_time).

In the run of db99e7c the tests and the main job took about 7 minutes before signoff started, the rows 36
minutes and the planted faults 9, of which the DAC carry fault's twenty slicer samples, which signoff reran
two at a time, were the last to end. That fault now reruns a row of its own on the first four of those
samples (``threshold_error_first_samples``); under it 19 of the 20 had read beyond 12 mV in that run,
samples 1 to 4 20.27, 16.37, 16.54 and 17.71 mV. The wall time
is 32 s over the 50 minutes aimed at (``signoff/pending``, ci_wall_time).

Where the CPU goes. Every transient of the block runs and of the lane is bound by its largest time
step, never by the truncation error: the lane at 5 ps took 15,408 points of exactly 5.000 ps for its
77 ns, the slicer run 5,199 of 10.0 ps, each pulse 1,208 of 5.0 ps (3,899 and 1,108 since the block runs'
cut below). Runs below are ``signoff sim ...
--corner tt`` on the extracted CTLE and the other blocks' schematics, with other runs beside them on
the machine (a load of 5 to 9 on its 8 cores), so their
CPU seconds carry some of that load; the point counts do not.

- Lane at tt, commit 79c2f94 (before): 2383 CPU-s and 23.8 minutes of wall time for the whole ``signoff
  sim`` (``/usr/bin/time``). Block runs about 6.4 minutes of wall time (replica 1.0, DC 1.3, pulses
  0.8, slicers 3.2, training 0.2), then the PRBS7 run and the ccode step run side by side for 17.3
  minutes, about 1000 CPU-s each.
- Drift at tt, commit b613239 (the block runs as before, each deck's CPU printed): ``cpu_s`` 1283;
  block runs 1161 CPU-s (slicers 200, 195 and 207 at the three points; DC 80, 60, 49; the two pulses
  81, 69, 65; replica 42, 47, 55), replay 120; 22.3 minutes of wall time.

The cut made: the lane deck's largest step, 7.5 ps in place of 5 ps (``LANE_MAX_STEP`` in
``whipcord/blocks.py``), a third fewer time points in the PRBS7 and ccode step runs at every corner.
The bench's resolution for its waveform figures is taken as what half a 5 ps step of the sampling
instants moves them in the run before the cut: 0.20 to 0.31 mV in the three eye heights, 0.3 to
0.4 mV in the outer levels; the widths come from a 1 ps scan. The PRBS7 transient alone, rerun on the
before run's model, training and bias point (the same deck, only the step changed):

.. list-table::
   :header-rows: 1

   * - figure (lane, tt)
     - 5 ps (before)
     - 7.5 ps (made)
     - 10 ps (not made)
   * - time points
     - 15,408
     - 10,277
     - 7,717
   * - prbs7 errors / bits
     - 0 / 272
     - 0 / 272
     - 0 / 272
   * - eye heights (mV)
     - 111.01, 119.56, 112.52
     - 111.07, 119.45, 112.35
     - 110.92, 119.33, 112.32
   * - eye widths (ps)
     - 401, 399, 399
     - 402, 400, 399
     - 402, 401, 399
   * - outer levels (mV)
     - 242.2, -245.5
     - 242.0, -245.4
     - 241.7, -245.0
   * - eye agreement with the model (%)
     - 5.03
     - 5.09
     - 4.96
   * - eye centre offset, sample instant error (ps)
     - 9.5, 0.3
     - 8.5, 0.4
     - 8.5, 0.5
   * - power (mW), energy (pJ/bit)
     - 14.31, 3.578
     - 14.31, 3.578
     - 14.31, 3.579
   * - CPU-s of the deck
     - about 1000
     - 560.7
     - 525.0

At 10 ps the outer levels moved 0.5 mV, beyond the resolution, so 7.5 ps was taken. The whole lane
bench after the cut (``signoff sim signoff/whipcord.toml lane --corner tt``, commit d3985a4): ``cpu_s``
1464 and 15.8 minutes of wall time against 2383 CPU-s and 23.8 minutes before (the PRBS7 deck 574 CPU-s,
the ccode step deck 598). Its block-run figures and training are the same to the last printed digit
(76 of its 91 figures before are unchanged; the replica's offset bracket, -43.72 to +35.07 mV, is new);
the ccode step run's eye heights moved by at most 0.17 mV (112.14 to 111.97 mV) and its width by 1 ps,
and it too compares 272 bits with 0 errors.

Cuts tried and not made, each beyond its bench's resolution:

- The slicer run's largest step at 20 ps in place of 10 ps (113 against about 195 CPU-s, on the before
  run's DC table and bias point): the thresholds moved 1.0 to 1.6 mV, the reference gain from 1.1925
  to 1.1836, the threshold overlap from 0.05 to 0.44 mV, and every position's kickback changed sign,
  against a servo whose last step is about 0.3 mV.
- The replica run on KLU (28.0 against 36.4 CPU-s): Vc moved by up to 0.84 mV (code 24) and the
  balance from 15.056 to 15.039 codes; KLU takes other time points on this deck.

The lane bench at ss after the cut (commit 0139165): ``cpu_s`` 865 and 14.5 minutes of wall time, one
PRBS7 run (580 CPU-s), 0 errors in 272 bits; at ff (commit 25e3d57) 1032 CPU-s and 17.3 minutes (its
PRBS7 run 711 CPU-s), 0 errors in 272 bits. Time-outs (``minutes`` in ``signoff/whipcord.toml``) are four
times the longest of these wall times, raised after the release run of b51b671 to more than twice its wall
times under the CI script's load (model 17.9, lane 36.1, slicer 1.9 minutes at most): model 40 minutes, lane 80
(120 since the rotator came into the lane: 46 to 54 minutes under the load of the release run of 01ab3ac),
slicer 6, drift 90 from tt
(at ss, commit 623b5a3: ``cpu_s`` 1177, 19.8 minutes, 0 errors in 100,662,720 bits), with the figures
beside each entry. The model bench at ff (commit 623b5a3): ``cpu_s`` 333, 5.7 minutes. The fault ``thdac_half_load`` (the DAC's load resistors at half length) is caught
by bench ``dac_temp``'s row dac_step at every corner, on a patched copy (``signoff sim ... dac_temp``):
2.497, 2.490 and 2.507 mV at tt, ss and ff against 3.6 to 4.4 mV (the product: 3.974 mV at tt), in
about a second of analysis a corner, and the fault is aimed there (it reran the whole model bench
at three corners for row training).

The drift's three points now run their block runs side by side, one process each (three ngspice runs
at once). Each point's decks are the same and run in their own folder, so only the order changes:
the CPU is the same and the drift's wall time falls towards a third (no run before and after was
compared figure by figure).

Benches ctlecal and startup (``benches/ctlecal.py``): before the cut the calibration's transient took
about 24,900 time points, most at its 0.2 ns largest step, and 76,124 Newton iterations at tt, -40 C
(158.7 of the point's 164.2 CPU-s, ``signoff sim``); cal_done comes at 3.85 us, so the span cannot be
shortened, and the step stood at 0.2 ns against the Icarus shim's time reversal (0.5 ns and 1 ns steps
stopped on it). The reversal came at the logic's edges: d_cosim cut a step that spanned an edge back to
it, and when ngspice rejected the shorter step it asked Icarus for an earlier time. The cut: a sawtooth
source puts a breakpoint 20 ps after every rising clk125 edge, inside d_cosim's 100 ps delay, so that no
step is cut back across an edge (``doc/failures/``), and the largest step is 2 ns. An idle clock now takes
7 points in place of about 40; the four clocks of each frame whose edges switch the replica (charge,
its end, the comparator clock, its end with the code step) take three quarters of the points, each bound
by the truncation error. No run at 2 ns has shown a reversal: the six ctlecal points, the three startup
corners and the planted fault replica_c0_missing at ff (which runs to cal_fail at 10.65 us).

Before and after side by side, two runs at once, by hand on the extracted CTLE (``WHIPCORD_DRAWN=ctle
python3 benches/ctlecal.py``, the before run from the bench as it was), with other runs on the
machine (a load of 3 to 7 on its 8 cores, so the CPU seconds carry some of it; the iterations do not):

.. list-table::
   :header-rows: 1

   * - figure
     - ctlecal tt -40 C, before
     - after
     - ctlecal ff 125 C, before
     - after
     - startup tt, before
     - after
   * - cpu_s (calibration_cpu_s)
     - 184.9 (181.3)
     - 110.9 (106.0)
     - 140.9 (135.5)
     - 103.2 (98.6)
     - 186.5 (179.3)
     - 86.5 (78.6)
   * - calibration: Newton iterations, time points
     - 76,124, 24,913
     - 45,331, 10,522
     - 67,457, 24,285
     - 39,023, 9,791
     - 77,157, 25,821
     - 45,725, 10,711
   * - cal_fail, cal_time_us, decisions, known answers (wrong)
     - 0, 3.848, 28, 2 (0)
     - 0, 3.848, 28, 2 (0)
     - 0, 3.848, 28, 2 (0)
     - 0, 3.848, 28, 2 (0)
     - 0, 4.064, 28, 2 (0)
     - 0, 4.064, 28, 2 (0)
   * - rcode, ccode, replica_code
     - 16, 15, 15
     - 16, 15, 15
     - 24, 23, 23
     - 24, 23, 23
     - 15, 14, 14
     - 15, 14, 14
   * - replica_balance
     - 15.716
     - 15.716
     - 23.677
     - 23.678
     - 14.954
     - 14.952
   * - vc_mv, vr_mv, replica_current_ua
     - 423.6, 414.6, 305.2
     - 423.6, 414.6, 305.2
     - 450.3, 443.1, 356.2
     - 450.3, 443.1, 356.2
     - 440.4, 427.6, 307.8
     - 440.4, 427.6, 307.7
   * - ok_rise_ns, first_chg_ns, early_decisions
     -
     -
     -
     -
     - 239.4, 424.1, 0
     - 239.2, 424.1, 0
   * - zero_mhz, zero_untrimmed_mhz, zero_replica_code_mhz
     - 299.49, 299.49, 299.49
     - 299.49, 299.49, 299.49
     - 290.58, 359.89, 290.58
     - 290.58, 359.89, 290.58
     - 299.25, 289.90, 299.25
     - 299.25, 289.90, 299.25
   * - peaking_db, dc_gain_db
     - 7.57, -3.21
     - 7.57, -3.21
     - 6.62, -4.18
     - 6.62, -4.18
     - 7.14, -3.47
     - 7.14, -3.47

The balance moved by at most 0.002 code (about 0.04 mV of Vc at the printed 0.1 mV) and ok_rise_ns by
0.2 ns in 239 (the bias block's start-up integrated in longer steps, within ngspice's 0.1 % relative
tolerance); every code, decision and zero is the same. The Newton iterations fell by 40 to 42 % at these
points; the CPU seconds, with the machine's load beside them, by 27 to 56 %: the ff 125 C pair run again
gave 181.1 against 90.8 calibration CPU-s (187.1 and 96.6 in all), the same figures and iterations. At the other points (by hand, before and after
not side by side) the iterations fell by 38 to 45 %: ctlecal ff -40 C 75,801 to 45,051, ss -40 C 75,656 to
46,601, ss 125 C 71,227 to 40,371, tt 125 C 69,109 to 40,246; startup ss 75,219 to 41,730, ff 77,850 to
45,935 (calibration CPU-s 197.4 to 86.7, 180.6 to 118.1, 137.7 to 96.7, 158.5 to 92.7, 208.3 to 109.0,
216.3 to 112.8). Every code, decision count, zero, peaking and gain is the same at each point, and ok_rise_ns
and first_chg_ns at ss and ff; the balance moved by at most 0.002 code and Vc by the last printed digit
(428.9 to 428.8 mV at ff -40 C). The fault replica_c0_missing at ff (by hand, the replica netlist without
its C0) ran to cal_fail at 10.648 us with rcode 31, ccode 16 and a zero of 382.70 MHz, as in the release
run, in 118,077 iterations against that run's 185,510 (294 against 398 calibration CPU-s, the release run
under the CI's load).

Tried and not made: logic edges of 100 ps in place of 50 ps (Vc at tt -40 C moved 0.9 mV, the balance from
15.716 to 15.645, and the iterations fell by 0.3 %); a 4 ns largest step (44,524 iterations at tt -40 C and
42,594 for startup at tt against 45,331 and 45,725 at 2 ns, the same figures, no run at the other points).

Bench slicer (``benches/slicer.py``, one mismatch sample a run, 60 runs and 20 more for its fault in the CI). Where
its CPU went, from ngspice's iteration counts (``rusage totiter``) for seed 1, by hand on the extracted CTLE:
23,064 iterations at tt and 34,064 at ff. The decisions (18 at tt, 17 at ff) took three quarters (each an operating point of
about 380 iterations at tt and 700 to 830 at ff, then 1.95 ns of transient, 150 to 170 points); the two probe runs
a fifth (13 clock edges at each corner, each run with its operating point); the first circuit's three operating
points of the extracted CTLE (the op and one in each ac run) 1,300 to 1,400; loading the two decks about 5 CPU-s.
Every operating point of both decks fails ngspice's direct Newton iteration (the bias block alone fails it) and is
found by dynamic gmin stepping, which leaves the output latches at mid-rail (slicer t1's q at 0.80 V at tt and 0.82
V at ff) whatever the deck's nodesets; each run's first clock edge starts from there.

The cuts: the direct iteration skipped and gmin steps of a factor 3 (``noopiter gminfactor=3``; the fewest
iterations at ff of 2, 2.5, 3, 4, 5 and 10); both ac sources in one ac run; each decision's transient 1.87 ns in
place of 1.95 ns (the read comes 1.79 to 1.83 ns in); each edge walk starts at the code nearest the predicted
crossing (``walk_start``: two decisions whenever the truth lies within half a code), so that the samples below took
16 to 26 decisions against 16 to 30 before; each probe aims 0.5 mV past the expected flip, on the secant of the
last two probes where it falls (``next_probe``). Seed 1 after: 16,907 iterations at tt and 25,645 at ff. The
samples below ran before and after side by side, two ngspice runs at once, on the machine at a load of about 8 on
its 8 cores (by hand, ``python3 benches/slicer.py --corner C --seed N``, ``WHIPCORD_DRAWN=ctle``); before, on a
load of 2 to 4, the same samples took 43 to 60 CPU-s at tt and 64 to 75 at ff.

.. list-table::
   :header-rows: 1

   * - corner, seed
     - CPU-s before, after
     - error t0, t1, t2 (mV) before; after
     - raw offset (mV)
     - codes t0, t1, t2
     - reach, needed, margin (mV)
   * - tt 1
     - 46.6, 35.1
     - -4.63, -0.22, -3.40; -4.64, -0.22, -3.54
     - 2.78
     - 31, 64, 93
     - 266.0, 194.6, 44.9
   * - tt 2
     - 48.5, 35.4
     - -1.51, -2.24, -2.29; -1.95, -2.24, -2.26
     - 0.35
     - 30, 63, 96
     - 240.3, 187.4, 28.9
   * - tt 3
     - 35.1, 30.9
     - -1.22, 1.08, -0.24; -0.86, 1.15, -0.37
     - 5.54
     - 30, 65, 102
     - 250.0, 218.8, 6.2
   * - tt 4
     - 57.5, 44.5
     - 2.42, -1.11, -5.74; 2.44, -1.11, -5.71
     - 1.39
     - 37, 63, 95
     - 250.7, 188.0, 37.6
   * - ff 1
     - 51.0, 40.4
     - -2.02, 0.34, -2.98; -2.54, 0.34, -3.12
     - 2.17; 2.18
     - 31, 64, 94
     - 266.3, 194.8, 44.9
   * - ff 2
     - 69.3, 54.3
     - 0.01, -0.75, -5.53; -0.37, -0.76, -5.49
     - 1.75; 1.83
     - 29, 63, 96
     - 237.2, 193.0, 20.5
   * - ff 3
     - 68.9, 60.7
     - 1.62, -1.97, -1.19; 2.08, -1.97, -1.17
     - 4.41
     - 30, 64, 102
     - 248.2, 222.0, 1.4
   * - ff 4
     - 77.2, 57.1
     - 3.42, -1.38, -3.70; 3.47, -1.38, -3.69
     - 1.04; 1.05
     - 36, 63, 96
     - 248.6, 191.2, 32.5
   * - ss 1
     - 34.7, 21.9
     - -7.60, -0.48, -5.54 (both)
     - 3.03; 3.04
     - 30, 64, 93
     - 263.0, 196.5, 40.2

Codes, window edges (the far ones too), reach figures, the CTLE's and the DAC's impedances and the kick figures but
one are the same to the last printed digit. The flip points moved: t0 by up to 0.52 mV, t2 0.14, t1 0.07, the raw
offset 0.08, threshold_error 0.14 mV (2.98 to 3.12 mV at ff, seed 1), the kick's larger side 0.011 mV. That is
inside the flip point's own resolution: in the runs before, one outer slicer at one code reads up to 0.81 mV apart
between the nominal and the final run of one sample (t0 at code 31, tt seed 1: -163.82 and -164.63 mV; ff seeds 2
and 4, t2 at 96: 0.70 and 0.75 mV), and a flip is taken from a bracket under 3 mV or one probe within 1 mV. All 20
samples of a corner under ``signoff sim signoff/whipcord.toml slicer --corner C`` against the release run of
b51b671: no code, window edge or failure count changed in any sample at tt, ff or ss. At tt the flips moved by up
to 0.62 mV (t0), 0.33 (t2) and 0.07 (t1), row threshold_error's worst 7.57 to 7.61 mV (sample 13), row
slicer_offset's 16.98 to 16.76 mV (sample 6), 28.6 to 63.0 CPU-s a sample (875 in all, up to eight runs at once on
the 8 cores) against 43.5 to 72.1 (1167) under the CI script's load; at ff (``-j 2``) 0.66 mV (t0), 0.54 (t2) and
0.07 (t1), threshold_error 9.07 to 9.10 mV (sample 13), slicer_offset 14.65 to 14.64 mV (sample 6), 34.4 to 60.3
CPU-s (950) against 55.0 to 80.1 (1305); at ss (``-j 2``) 0.68 mV (t0), 0.20 (t2) and 0.06 (t1), threshold_error
7.60 mV both (sample 1), slicer_offset 16.92 to 16.88 mV (sample 6), 19.6 to 40.8 CPU-s (610) against 36.2 to 59.8
(862). The planted fault ``thdac_carry_dnl`` on a patched copy (``make netlist`` there, by hand at tt): 20.27 mV at
seed 1 and 21.93 mV at seed 5, as in the release run, its codes and edges the same (39.4 and 31.3 CPU-s).

The cut falls short of 25 CPU-s a sample at tt and ff: the walk needs 16 decisions or more, two an edge, each an
operating point of the bias block's loops (240 iterations at tt, 450 at ff) and two clock periods. Cuts tried and
not made:

- Device bypass (32.2 against 43.3 CPU-s at tt, seed 1): the reference nodes' kick at the sample moved 0.077 to
  0.132 mV and their peak 0.982 to 0.958 mV, since bypass holds a device whose voltages moved less than the
  tolerance, and at ff the operating point failed gmin and source stepping, as the lane's decks did.
- A 37 ps largest step in the decisions in place of 20 ps: ff took more iterations (13,383 against 12,695 in the
  transients) and the kick moved 0.982 to 1.004 mV at tt.
- Nodesets of every node from an earlier operating point: the direct iteration still failed at ff (the latches
  at mid-rail), and under KLU each iteration with 430 nodesets cost about ten times a plain one.
- The DAC bits as voltage sources in place of B sources: the same iterations (703 and 827 at ff, seed 1).

The block runs' cut (commits daaed7e, ed983f0 and 63bd007). In the release run of b51b671, under the CI's
load, the block runs were 15 a CI run (model, lane and drift at three points, each at three corners); each
slicer deck took 215 to 254 CPU-s, and the drift's coupling deck 64 to 75 CPU-s (14 at one point) against 7
to 9 in the model and lane benches at tt (26 and 27 at ss): its operating points ran 1000 failed Newton iterations before the gmin stepping
that found them (failure note "Block runs: the drift's coupling run ten times dearer than the model's"). What was cut, in
``whipcord/blocks.py`` and ``whipcord/coupling.py``:

- Operating points: the replica and DC decks go straight to gmin stepping (``noopiter``), where plain Newton
  fails at every corner; the pulse and slicer decks keep plain Newton, which converges at 27 C, with 100
  iterations (``itl1``) in place of 1000 before gmin stepping where it fails.
- The DC run's DAC transient at a 50 ns largest step in place of 10 ns: the DAC table at tt moved by at most
  19 uV (one entry, code 64 of one DAC; every other within 5 uV), the DAC step not in its fourth digit.
- The coupling's ac run at the end of the pulse run's session, on the same circuit (a zero-volt ac source in
  series with the TX's transient source), on the operating point solved just before it (``noopac``: the ac
  data equal to the last written digit); the first pulse code without a reset; the pulse launched at 0.5 ns in
  place of 1 ns, 1,108 time points a code in place of 1,208.
- The slicer run's schedule, 38.9 ns in place of 51.9 (3,899 time points of 10 ps in place of 5,199): the outer
  positions' servo takes 5 cycles from a 10 mV first step in place of 10 from half the guess (87 mV at tt), to
  the same 1.8 mV last step, from a guess at a reference gain of 1.2 (1.16 to 1.23 measured at every corner and
  drift point of the release run; 1.25 before), and the aperture scan 5 steps, -15 to 105 ps, in place of 8
  (-75 to 135 ps). The middle position's servo, the holds and the time step are as they were.

The slicer run's own resolution: the same deck at a 7.5 ps largest step (the schedule before, on the same DC
table and bias point) moved the thresholds by up to 1.40 mV, the reference gain by 0.0047, the offset by
0.26 mV, the kicks by up to 0.052 mV, the common kick by 0.008 mV and its slope by 0.053 %, the aperture by
0.3 ps and the clock delay by 0.1 ps; the operating point alone (``noopiter``, a solution within 2e-6 V) moved
the middle threshold of phase 0 by 0.25 mV. Every figure of the model bench at tt before (commit d70285c) and
after (commit 63bd007), ``signoff sim signoff/whipcord.toml model --corner tt``, both runs at once on the
machine (other runs beside them, a load of 3 to 6 on its 8 cores), block runs on the extracted CTLE and the
other blocks' schematics:

.. list-table::
   :header-rows: 1

   * - figure (model, tt)
     - before
     - after
   * - replica: Vr (mV), line error (%), offset, its bracket (mV), open ends, balance (code)
     - 427.6, 0.50, 0.00, -43.72, 35.07, 0, 15.06
     - 427.6, 0.50, 0.00, -43.72, 35.07, 0, 15.06
   * - DC: DAC step (mV), CTLE gain (dB), output at 400 mV (mV), compression (%)
     - 3.974, -3.47, 259.6, 3.24
     - 3.974, -3.47, 259.6, 3.24
   * - coupling: tau (us), LF gain (mV), corner (kHz), fit residual (%)
     - 10.328, 85.350, 15.410, 0.389
     - 10.328, 85.350, 15.410, 0.389
   * - reference gain, slicer offset (mV), fit residual (mV), overlap (mV)
     - 1.1963, -0.13, 0.07, 0.00
     - 1.1949, -0.12, 0.02, 0.00
   * - thresholds t0 p0, p1 (mV)
     - -149.73, -150.08
     - -150.35, -148.99
   * - thresholds t1 p0, p1 (mV)
     - 2.36, 2.28
     - 2.30, 2.22
   * - thresholds t2 p0, p1 (mV)
     - 154.26, 154.40
     - 154.90, 153.50
   * - kick t0, t1, t2, common (mV), level slope (%)
     - 0.044, 0.066, 0.058, -0.055, 0.065
     - 0.053, 0.066, 0.058, -0.065, 0.066
   * - aperture, its bracket, clock to sample, sample phase (ps)
     - 54.9, 30.0, 83.5, 718.0
     - 54.9, 30.0, 83.5, 718.0
   * - pulse: peak (mV), delay (ps), cursor, pre, post (mV), phase after peak (ps)
     - 84.47, 760.0, 83.92, 0.00, -5.53, -42.0
     - 84.47, 760.0, 83.92, 0.00, -5.53, -42.0
   * - training: codes p0t0..p0t2, p1t0..p1t2, ccode, rcode
     - 28, 63, 97, 28, 63, 97, 15, 16
     - 28, 63, 97, 28, 63, 97, 15, 16
   * - training: failures, cal_done, cal_fail
     - 0, 1, 0
     - 0, 1, 0
   * - reach margins p0t0, p0t1, p0t2 (mV; p1 the same)
     - 132.97, 299.35, 142.74
     - 132.82, 299.00, 142.56
   * - decision instant, eye centre (ps)
     - 772.9, 773.4
     - 772.9, 773.4
   * - model eye: height (mV), width (ps)
     - 104.89, 407.0
     - 104.90, 407.0
   * - model eyes 0, 1, 2: heights (mV)
     - 104.89, 112.36, 108.10
     - 104.90, 112.37, 108.11

The thresholds moved by at most 1.09 mV, the kicks by at most 0.010 mV, the reference gain by 0.0014, all
within that resolution; the reach margins follow the thresholds (at most 0.35 mV), the eye heights moved by
0.01 mV, and the training and every other figure is the same. CPU-s of each deck in those two runs (wait4 on
each ngspice run):

.. list-table::
   :header-rows: 1

   * - deck (model, tt)
     - before
     - after
   * - replica
     - 34.4
     - 30.3
   * - DC
     - 42.2
     - 27.8
   * - pulse, two codes (after: and the coupling's ac run)
     - 39.6
     - 36.2
   * - slicers
     - 159.8
     - 102.2
   * - coupling
     - 6.7
     - (in the pulse deck)
   * - block runs
     - 282.7
     - 196.5
   * - the bench's ``cpu_s``
     - 299.8
     - 207.9

The block runs at tt fell by 30 %, short of the 40 % aimed at, and the slicer deck stays above 100 CPU-s:
at tt the pulse and slicer runs' operating points converged before too, and what is left is bound by the time
step, which the kicks pin (below). CPU-s move with the machine's load: the same decks rerun by hand, before and
after (commit ed983f0) side by side, gave slicers 167.6 and 127.5, DC 68.1 and 33.1, replica 51.6 and 44.2; the
time points do not.

The drift at ss after the cut (commit 63bd007, ``signoff sim signoff/whipcord.toml drift --corner ss``, other
runs beside it on the machine, a load of 3 to 6) against the release run of b51b671 (under the CI's load):

.. list-table::
   :header-rows: 1

   * - drift, ss
     - release run
     - after
   * - CPU-s at points 0, 1, 2: replica
     - 59.4, 58.2, 59.6
     - 37.7, 29.0, 30.7
   * - DC
     - 73.9, 73.1, 72.2
     - 23.7, 25.3, 17.9
   * - pulse, two codes (after: and the coupling's ac run)
     - 80.9, 49.3, 80.6
     - 59.0, 55.7, 56.9
   * - slicers
     - 246.7, 243.9, 240.2
     - 136.4, 133.0, 135.7
   * - coupling
     - 68.1, 14.1, 67.4
     - (in the pulse deck)
   * - block runs (CPU-s), their wall time (s)
     - 1507.8, 1076.3
     - 758.7, 264.1
   * - replay (CPU-s), the bench's ``cpu_s``
     - 166.4, 1678.5
     - 134.9, 897.1
   * - reference gain at points 0, 1, 2
     - 1.2260, 1.1927, 1.1664
     - 1.2250, 1.1946, 1.1655
   * - slicer offset at points 0, 1, 2 (mV)
     - -0.03, -0.27, -0.09
     - -0.40, -0.13, -0.19
   * - smallest margin (mV), rate estimate (log10)
     - 16.99, -72.3
     - 16.84, -71.2
   * - PRBS31 errors in bits, model errors, peak wander (mV)
     - 0 in 100,662,720, 0, 7.61
     - 0 in 100,662,720, 0, 7.61

Every other figure (each point's balance, Vr, DAC step, CTLE gain, aperture, clock delay, eye height and
width; the trained codes, the calibration's ccode changes and rcode span) is the same. Point 0's slicer offset
moved by 0.37 mV, more than the 0.26 mV that the 7.5 ps run moved it at tt; the offset is the intercept of
the three thresholds' line, each of which moved by up to 1.4 mV there, and the smallest margin follows the
thresholds.

Cuts tried and not made, each beyond the bench's resolution:

- The slicer run's largest step at 12.5 and 15 ps (the schedule before, 4,173 and 3,546 points): the kicks
  moved by 0.12 to 0.24 mV and 0.18 to 0.35 mV against 0.05 mV between 7.5 and 10 ps.
- Device bypass in the slicer run (about a fifth less CPU on the new schedule, and the operating point at ff,
  -40 C converged): the kick of t0 moved by 0.18 mV.
- The pulse run at a 10 ps largest step (half the points): the pulse moved by up to 0.54 mV and its peak by
  0.03 mV; the static ramp at 200 ps: the compression at 400 mV from 3.238 to 3.248 %.
- The replica run with cmpclk high 5 ns in place of 15 (a 38 ns cycle in place of 48): the comparator decides
  within 2 ns, but Vc at code 12 moved by 1.45 mV and the balance from 15.056 to 14.969 codes, so the cycle of
  the logic stays. Vr still settles by up to 0.05 mV over the last 4 ns before cmpclk, so the 16 ns to cmpclk stay too.
- A nodeset of every node of the DC run's operating point in the coupling deck: the operating point still
  failed plain Newton.

Known departures from the plan's budgets
----------------------------------------

These figures miss the plan's block budgets, which are not limits of the specification, and stand in
``signoff/pending`` until they are met:

- Slicer 10 mV delay 343 ps at ss against 300 ps. Three attempts (a wider output stage, a larger
  latch, a 7 um tail) landed at 325 to 355 ps; a stronger tail would give the speed back at the cost
  of an offset above 10 mV.
- Gray lsb delay 123 ps at ss against 100 ps.
- The DAC reach under mismatch (see the slicer section).
- The zero's worst-case error stack, about +-7.4 % against the +-6 % aim (the code step at the ss end).
- The drawn CTLE's source-node parasitics, about 18 % of Cside at tt and 33 % at ss against 5 % (see
  the drawn CTLE); the replica carries them as estimates, and the calibrated zero holds.
- The drawn CTLE's DC gain at the ff, 125 C, 1.71 V crossing, -4.21 dB against -4 to -3 dB.
