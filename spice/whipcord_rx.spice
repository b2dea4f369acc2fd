.subckt whipcord_rx inp inn ck0 ck180 pd rst chg cmpclk
+ c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 p6 p5 p4 p3 p2 p1 p0
+ p0t0b6 p0t0b5 p0t0b4 p0t0b3 p0t0b2 p0t0b1 p0t0b0
+ p0t1b6 p0t1b5 p0t1b4 p0t1b3 p0t1b2 p0t1b1 p0t1b0
+ p0t2b6 p0t2b5 p0t2b4 p0t2b3 p0t2b2 p0t2b1 p0t2b0
+ p1t0b6 p1t0b5 p1t0b4 p1t0b3 p1t0b2 p1t0b1 p1t0b0
+ p1t1b6 p1t1b5 p1t1b4 p1t1b3 p1t1b2 p1t1b1 p1t1b0
+ p1t2b6 p1t2b5 p1t2b4 p1t2b3 p1t2b2 p1t2b1 p1t2b0
+ cmp ok d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 vdd vss

* PAD TERMINATION AND BIAS
xterm inp inn vcm vdd vss term
xbias pd ok ibctle ibdac0 ibdac1 ibdac2 ibdac3 ibdac4 ibdac5 ibcal vdd vss bias

* EQUALISER AND ITS REPLICA
xctle inp inn outp outn c4 c3 c2 c1 c0 ibctle vdd vss ctle
xreplica r4 r3 r2 r1 r0 rst chg cmpclk cmp ibcal vdd vss replica

* PHASE ROTATOR: the forwarded clock's pins to the sampling clocks, pcode (p6..p0) from the logic
xrot ck0 ck180 ck0r ck180r p6 p5 p4 p3 p2 p1 p0 pd vdd vss rotator

* CLOCK BUFFERS
xck0 ck0r ck0b vdd vss clkbuf
xck180 ck180r ck180b vdd vss clkbuf

* SLICERS, PHASE 0 ON CK0 AND PHASE 1 ON CK180
xph0 outp outn ck0b
+ p0t0b6 p0t0b5 p0t0b4 p0t0b3 p0t0b2 p0t0b1 p0t0b0
+ p0t1b6 p0t1b5 p0t1b4 p0t1b3 p0t1b2 p0t1b1 p0t1b0
+ p0t2b6 p0t2b5 p0t2b4 p0t2b3 p0t2b2 p0t2b1 p0t2b0
+ ibdac0 ibdac1 ibdac2 m0 l0 vdd vss slicer_phase
xph1 outp outn ck180b
+ p1t0b6 p1t0b5 p1t0b4 p1t0b3 p1t0b2 p1t0b1 p1t0b0
+ p1t1b6 p1t1b5 p1t1b4 p1t1b3 p1t1b2 p1t1b1 p1t1b0
+ p1t2b6 p1t2b5 p1t2b4 p1t2b3 p1t2b2 p1t2b1 p1t2b0
+ ibdac3 ibdac4 ibdac5 m1 l1 vdd vss slicer_phase

* DEMULTIPLEXER
xdemux m0 l0 m1 l1 ck0b ck180b d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 vdd vss demux

* WIRE LOADS
* CTLE outputs to the six slicers' inputs in two groups, about 150 um of met2: 30 fF a side (estimate)
Cwctlep outp vss 30f
Cwctlen outn vss 30f
* bias lines, about 200 um each
cwibctle ibctle vss 20f
cwibcal ibcal vss 20f
.ends
