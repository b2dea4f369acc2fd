* demux: two 1:2 stages of tspc_dff and an output rank, from the two 1 GHz decision streams to d15..d0 at 250 MHz
*
* One tspc_div2 chain on ck0 makes c500/c500b and, clocked by c500b, c250/c250b. There is no second free-running divider:
* every other clock is a chain output retimed by a tspc_dff (r500 = c500 on ck180, r250 = c250 on c500, clk250 = c250
* on r500), so the chain's four start states only move the word boundary, by whole symbol pairs.
* Capture times after the deciding slicer's edge (tt; decisions are valid 0.40 to 1.15 ns after it at ss):
*   stage 1, phase 1: A on c500, B on c500b, 0.65 and 0.81 ns after the ck180 edge
*   stage 1, phase 0: A on r500, B on r500b, 0.72 and 0.70 ns after the ck0 edge
*   stage 2: each 500 MHz stream split on a 250 MHz clock and its complement, 0.6 to 1.4 ns after the stream changes:
*            the A streams on c250 / c250b, the B streams on r250 / r250b (chosen from the measured edge phases)
*   rank:    stage-2 outputs change in four groups 1 ns apart; clk250 rises 0.4 ns after one group and launches all 16
*            bits, so the logic samples them on clk250's falling edge 2 ns later
*
* Word map (start state 0: s3 low in both dividers): eight consecutive symbols, oldest in d15/d14 (msb/lsb), newest in d1/d0;
* with m a ck0 edge:
*   d15/d14 phase 1 at m - 0.5 ns   d13/d12 phase 0 at m         d11/d10 phase 1 at m + 0.5   d9/d8 phase 0 at m + 1
*   d7/d6   phase 1 at m + 1.5      d5/d4   phase 0 at m + 2     d3/d2   phase 1 at m + 2.5   d1/d0 phase 0 at m + 3
* The other start states rotate the symbol order by an even number of symbols (the aligner's rotation): the positions of
* phase 0 and phase 1 in the word never change.

.subckt demux m0 l0 m1 l1 ck0 ck180 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 vdd vss

* divider chain: ck0 -> c500, c500b -> c250 (free-running, no reset)
Xdv1 ck0 c500 c500b vdd vss tspc_div2
Xdv2 c500b c250 c250b vdd vss tspc_div2

* retimed clocks
Xr500 c500 ck180 r500q vdd vss tspc_dff
Xr250 c250 c500 r250q vdd vss tspc_dff
Xrk c250 r500 rkq vdd vss tspc_dff

* r500 buffers: r500b for two flops and the second inverter, r500 for two flops and the rank clock flop
XMb1p r500b r500q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMb1n r500b r500q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XMb2p r500 r500b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMb2n r500 r500b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
* r250 buffers: four flops on each phase
XMb3p r250b r250q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMb3n r250b r250q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XMb4p r250 r250b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMb4n r250 r250b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
* clk250 driver: fan-out 4 taper into 16 rank flops, the wire and the logic's clock input
XMb5p rkb rkq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMb5n rkb rkq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMb6p clk250 rkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XMb6n clk250 rkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1

* wire estimates: 500 MHz nets span four flops (about 50 um), 250 MHz nets five, clk250 runs along 16 flops (about 200 um, 0.15 fF/um)
Cw1 c500 vss 8f
Cw2 c500b vss 8f
Cw3 r500 vss 8f
Cw4 r500b vss 8f
Cw5 c250 vss 10f
Cw6 c250b vss 10f
Cw7 r250 vss 10f
Cw8 r250b vss 10f
Cw9 clk250 vss 30f

* stage 1: phase 1 on the chain's own 500 MHz edges
XA1m m1 c500 a1m vdd vss tspc_dff
XA1l l1 c500 a1l vdd vss tspc_dff
XB1m m1 c500b b1m vdd vss tspc_dff
XB1l l1 c500b b1l vdd vss tspc_dff
* stage 1: phase 0 on the retimed 500 MHz clock
XA0m m0 r500 a0m vdd vss tspc_dff
XA0l l0 r500 a0l vdd vss tspc_dff
XB0m m0 r500b b0m vdd vss tspc_dff
XB0l l0 r500b b0l vdd vss tspc_dff

* stage 2: 500 -> 250 MHz, each stream sampled mid-way between its changes
XA1am a1m c250 a1am vdd vss tspc_dff
XA1al a1l c250 a1al vdd vss tspc_dff
XA1bm a1m c250b a1bm vdd vss tspc_dff
XA1bl a1l c250b a1bl vdd vss tspc_dff
XA0am a0m c250 a0am vdd vss tspc_dff
XA0al a0l c250 a0al vdd vss tspc_dff
XA0bm a0m c250b a0bm vdd vss tspc_dff
XA0bl a0l c250b a0bl vdd vss tspc_dff
XB1am b1m r250 b1am vdd vss tspc_dff
XB1al b1l r250 b1al vdd vss tspc_dff
XB1bm b1m r250b b1bm vdd vss tspc_dff
XB1bl b1l r250b b1bl vdd vss tspc_dff
XB0am b0m r250 b0am vdd vss tspc_dff
XB0al b0l r250 b0al vdd vss tspc_dff
XB0bm b0m r250b b0bm vdd vss tspc_dff
XB0bl b0l r250b b0bl vdd vss tspc_dff

* output rank: all 16 bits launched by one clk250 edge
XO15 a1bm clk250 d15 vdd vss tspc_dff
XO14 a1bl clk250 d14 vdd vss tspc_dff
XO13 a0bm clk250 d13 vdd vss tspc_dff
XO12 a0bl clk250 d12 vdd vss tspc_dff
XO11 b1bm clk250 d11 vdd vss tspc_dff
XO10 b1bl clk250 d10 vdd vss tspc_dff
XO9 b0bm clk250 d9 vdd vss tspc_dff
XO8 b0bl clk250 d8 vdd vss tspc_dff
XO7 a1am clk250 d7 vdd vss tspc_dff
XO6 a1al clk250 d6 vdd vss tspc_dff
XO5 a0am clk250 d5 vdd vss tspc_dff
XO4 a0al clk250 d4 vdd vss tspc_dff
XO3 b1am clk250 d3 vdd vss tspc_dff
XO2 b1al clk250 d2 vdd vss tspc_dff
XO1 b0am clk250 d1 vdd vss tspc_dff
XO0 b0al clk250 d0 vdd vss tspc_dff

.ends
