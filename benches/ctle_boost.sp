ctle_boost: the CTLE alone, its ac response at every bank code, loaded by the six slicers' inputs
* Drive: 50 Ohm per side into the pads and the termination, whose vcm sets the source's common mode
* (the board's AC coupling); unit differential ac. Tail reference ib from the bias block over its 200 um wire.
* Load per output: the six slicers of the two phases on their own transistors, with their threshold DACs fed
* by the bias block (codes 31, 64 and 96, the slicer bench's outer and middle thresholds), and the wire to
* them, about 150 um of met2 at 0.2 fF/um: 30 fF a side, an estimate until the lane is drawn.
* Clock: both phases held high (evaluate, latch resolved). The input pair then sits in deep triode with its
* drains and tail at ground, so each input gate shows its whole channel; in reset the pair is nearly off.
* The deck prints both loads (schematic runs: 99 to 103 fF a side held high, 49 to 50 fF in reset, ss to ff);
* the larger is the honest one for the boost, as three of the six slicers evaluate at any instant and the
* other three are leaving or entering reset.
* Each code's response goes to ac_code_N (f, re, im); benches/ctle_boost.py fits its zero with
* whipcord/fit.py and reports the boost at the code whose zero lies nearest 300 MHz.
.include build/netlist/term.spice
.include build/netlist/bias.spice
.include build/netlist/slicer.spice
.include build/netlist/thdac.spice
.include build/netlist/gray.spice
.include spice/slicer_phase.spice

.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

Vdd vdd 0 {vdd}

* SOURCE AND TERMINATION
Ecm cm 0 vcm 0 1
Vd d 0 dc 0 ac 1
Ep ap cm d 0 0.5
En an cm d 0 -0.5
Rp ap inp 50
Rn an inn 50
Xterm inp inn vcm vdd 0 term

* BIAS: CTLE tail reference over its wire, the six DAC currents into the slicers' DACs, ical into a diode
Vpd pd 0 0
Xbias pd ok ibb ib0 ib1 ib2 ib3 ib4 ib5 ibcal vdd 0 bias
Cwib ib 0 20f
Vmib ibb ib 0
XLC ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* DEVICE UNDER TEST
Vc4 c4 0 {b4*vdd}
Vc3 c3 0 {b3*vdd}
Vc2 c2 0 {b2*vdd}
Vc1 c1 0 {b1*vdd}
Vc0 c0 0 {b0*vdd}
Xctle inp inn outp outn c4 c3 c2 c1 c0 ib vdd 0 ctle

* LOAD: wire to the slicer groups (estimate), then ammeters into the six slicer inputs of each side
Cwp outp 0 30f
Cwn outn 0 30f
Vlp outp lp 0
Vln outn ln 0
.param clock_high=1
Vck ck 0 {clock_high*vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
* thresholds t0 31, t1 64, t2 96 (b6 first)
Xph0 lp ln ck lo lo hi hi hi hi hi hi lo lo lo lo lo lo hi hi lo lo lo lo lo
+ ib0 ib1 ib2 m0 l0 vdd 0 slicer_phase
Xph1 lp ln ck lo lo hi hi hi hi hi hi lo lo lo lo lo lo hi hi lo lo lo lo lo
+ ib3 ib4 ib5 m1 l1 vdd 0 slicer_phase
* gray outputs into two demux flop inputs each
Cm0 m0 0 10f
Cl0 l0 0 10f
Cm1 m1 0 10f
Cl1 l1 0 10f
* each latch starts resolved (a metastable operating point would not be the evaluate state)
.nodeset v(xph0.xs0.x)=0 v(xph0.xs0.y)={vdd} v(xph0.xs1.x)=0 v(xph0.xs1.y)={vdd} v(xph0.xs2.x)=0 v(xph0.xs2.y)={vdd}
.nodeset v(xph1.xs0.x)=0 v(xph1.xs0.y)={vdd} v(xph1.xs1.x)=0 v(xph1.xs1.y)={vdd} v(xph1.xs2.x)=0 v(xph1.xs2.y)={vdd}

.control
* OPERATING POINT at code 0
op
let ib_ua = i(vmib)*1e6
let vcm_v = v(vcm)
let out_cm_v = (v(outp)+v(outn))/2
* the slicers' input-pair drains, highest of the twelve: near ground once every latch has resolved
let drains = vector(12)
let drains[0] = v(xph0.xs0.c1)
let drains[1] = v(xph0.xs0.c2)
let drains[2] = v(xph0.xs1.c1)
let drains[3] = v(xph0.xs1.c2)
let drains[4] = v(xph0.xs2.c1)
let drains[5] = v(xph0.xs2.c2)
let drains[6] = v(xph1.xs0.c1)
let drains[7] = v(xph1.xs0.c2)
let drains[8] = v(xph1.xs1.c1)
let drains[9] = v(xph1.xs1.c2)
let drains[10] = v(xph1.xs2.c1)
let drains[11] = v(xph1.xs2.c2)
let slicer_drain_max_v = vecmax(drains)
echo ib_ua = $&ib_ua
echo vcm_v = $&vcm_v
echo out_cm_v = $&out_cm_v
echo slicer_drain_max_v = $&slicer_drain_max_v

* LOAD: the six slicer inputs of one side at 100 MHz, clock high (as run) and, for comparison, low
ac lin 1 1e8 1e8
let cl_ff = imag(i(vlp)/v(lp))/(2*pi*1e8)*1e15
echo slicer_load_ff = $&cl_ff
alterparam clock_high=0
reset
ac lin 1 1e8 1e8
let cr_ff = imag(i(vlp)/v(lp))/(2*pi*1e8)*1e15
echo slicer_load_reset_ff = $&cr_ff
alterparam clock_high=1

* CODE SCAN: one response file per bank code
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  ac dec 40 1e6 1e10
  let hh = (v(outp)-v(outn))/(v(inp)-v(inn))
  wrdata ac_code_$c hh
  destroy
end
* the analyses' CPU seconds, for the CI's CPU table (Total analysis time)
rusage time
.endc
.end
