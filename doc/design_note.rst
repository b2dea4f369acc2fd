Design note
===========

whipcord-rx follows the specification's block list. This note records where the implementation
departs from the specification or from its first plan, and why. Figures quoted here name the run
that made them; all are from schematic netlists (no block is drawn yet).

Replica RC calibration
----------------------

The technique follows Roo et al., "A CMOS Transceiver Analog Front-End for Gigabit Ethernet over
CAT-5 Cables" (ISSCC 2001, paper 19.7, its LPF calibration section and Figure 19.7.5). A current Ic
charges C1 for one clk125 period T while kIc flows through R1, and one comparator weighs
Vc = Ic*T/C1 against Vr = k*Ic*R1. The paper sets Ic with a switched-capacitor integrator against a
reference voltage; here Ic is a copy of a bandgap current V_BG/R_x, so Vr = k*V_BG*R1/R_x is flat
over process and temperature and no integrator is needed.

We set the zero of the CTLE instead of a filter cut-off. The numbers are:

- Rs = 4 Ru in parallel between the CTLE's source nodes, Ru = res_high_po W=1.41 L=3.5.
- The CTLE bank is grounded: from each source node to vss, Cside = (50 + 2*code) Cm with
  Cm = cap_mim_m3_1 W=5 L=5. For differential signals this equals a floating Cs = Cside/2 between
  the sources, and the differential zero is 1/(pi*Rs*Cside).
- R1 = 2 Ru in series (a = R1/Rs = 8); C1 = (25 + code) Cm, half of one side's bank (b = 2), with
  switches of the same width per unit of capacitance; k = kIc/Ic = 15/8.
- Balance R1*C1 = T/k gives Rs*Cside = T/(4k) and a calibrated zero of 7.5/(pi*8 ns) = 298.4 MHz.
  In the plan's terms (Cs between the sources) this is k*a/b = 15 against the ideal 15.08.

We chose a grounded bank rather than a floating one because it matches the replica's grounded C1
device for device, and because every switch then has its source at vss. It costs four times the MIM
area of a floating bank.

kIc flows through R1 in every cycle, not only from chg to the compare. The zero-period known-answer
check then compares 0 V against Vr and reads "C1 too large" clearly, instead of 0 V against 0 V,
which the comparator's offset would decide. The comparator samples Vr on two MIM plates while its
inputs are held at vss, then moves one plate to Vc, so that a PMOS-input StrongARM sees 0.8*(Vc-Vr)
near 0 V at any temperature. A PMOS pair cannot take 0.7 V at -40 C (doc/failures).

The logic keeps two codes: rcode for the replica, which dithers freely, and ccode for the CTLE, the
lower code of rcode's dither pair, moved only when that pair moves and at a word boundary. In the
first lane the bench runs the five-step binary search itself on the transistor replica and the CTLE
runs on its result; the calibration RTL through d_cosim comes next.

Bias
----

A constant-gm reference holds gm*R and so the CTLE's gain, which is a resistor ratio. It would not hold
a DAC step I*R: that grows about two times from -40 to 125 C. The bias block therefore adds a
current-mode bandgap with pnp_05v5 devices, whose currents V_BG/R_x feed the six threshold DACs
(10 uA each) and the replica (20 uA), with R_x built from the same Ru unit as the DAC loads and R1.
The constant-gm current (100 uA) feeds only the CTLE tail. The bias block's ports list
ib_dac0 to ib_dac5 where the plan writes ib_dac[0..5].

Threshold DACs
--------------

Each DAC steers binary-weighted copies of its V_BG/R_x current between two load resistors of 2.5 Ru
each, with a common resistor that sets the output common mode near the CTLE's. The step is then
2*(RL/R_x)*(2/27)*V_BG. Each reference node carries 20 pF of MIM against kickback, so a code change
settles in about 130 ns at tt.

Clocking and demultiplexing
---------------------------

One TSPC divider chain on ck0 makes 500 and 250 MHz. Phase-1 data is captured on the chain's own
500 MHz edges and phase-0 data on the 500 MHz clock retimed by a flip-flop on ck180, so no second
free-running divider can shift one phase against the other. The word holds eight consecutive symbols
with the oldest in d15/d14, which is a phase-1 decision. The chain's four start states rotate the
word by 0, 6, 4 or 2 symbols.

Training rules for the logic
----------------------------

The training sequencer is not built yet. Two rules from the review of the plan bind it:

- The logic sees msb = t1 and lsb = t0 xor t2 only, so t2's errors are counted on reference symbols
  +1 and +3 only, t0's on -3 and -1 only, and t1's on msb.
- While t2 is swept, t0 is held at code 0, and while t0 is swept, t2 is held at code 127. With t0 at
  the middle code, a t0 offset larger than half the middle eye would corrupt the lsb of +1 symbols
  and leave t2 with no error-free window.

The first lane's stand-ins
--------------------------

The lane at the typical corner runs with:

- the CTLE code from the bench's binary search on the transistor replica (the logic's search comes
  with the calibration RTL);
- threshold codes midway between the levels of the measured pulse response of channel and CTLE,
  using the DAC step measured at the corner (the logic's training on the link model comes next);
- a sampling phase set by the bench's clock delay from the pulse response's peak (no CDR in this
  release).

Known departures from the plan's budgets
----------------------------------------

These figures miss the plan's block budgets, which are not limits of the specification, and stand in
signoff/pending until they are met:

- CTLE supply current 6.3 mA against 3 mA, and parasitic source-node capacitance 18 % of Cside
  against 5 % (tail headroom at a 1.0 V input common mode).
- Gray lsb delay 123 ps at ss against 100 ps.
- Slicer: 10 mV delay 301 ps at ss against 300 ps, raw offset sigma above 10 mV, and a threshold
  gain error of about 17 % between the signal and reference pairs with the CTLE's output impedance.
- Replica comparator random offset 5.6 mV sigma against 5 mV.
