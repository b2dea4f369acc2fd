v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -240 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -210 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=c4}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=c3}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=c2}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=c1}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=c0}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=ib}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p12 lab=vss}
T {RD = 4 Ru/27 (161 Ohm), Ru = W 1.41 L 3.5 (1.08 kOhm): 1.037 Rs/2. DC gain = 1.037 x/(1 + 1.2 x), x = gm Rs/2:} 140 -360 0 0 0.2 0.2 {}
T {a ratio of like units, -3.2 dB (ss, -40 C) to -4.0 dB (ff, 125 C); 0.19 V drop at 1.2 mA, output CM vdd - 0.19 V} 140 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RD1[3:0] W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=27}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=vdd,rdn[2:0]}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=rdn[2:0],outn}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RD2[3:0] W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=27}
C {lab_pin.sym} 400 -230 0 0 {name=l4 lab=vdd,rdp[2:0]}
C {lab_pin.sym} 400 -170 0 0 {name=l5 lab=rdp[2:0],outp}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=vss}
T {Pair, low Vt, W=100 L=0.15 nf=20: gm 18 mS at 1.2 mA, x = 2.9 at tt (2.3 to 3.3 over corners and temperature)} 80 -90 0 0 0.2 0.2 {}
T {Vgs about 0.7 V with body effect: source near 0.51 V at ss with vcm = 5/7 vdd} 80 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 0 0 0 {name=M1 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 160 0 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=sp}
C {lab_pin.sym} 200 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 0 0 0 {name=M2 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 360 0 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=vss}
T {Rs = 2 Ru/7, 310 Ohm: I*Rs = 0.37 V at every corner holds the linear range (outer levels compressed 2 to 5 %)} 320 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=RSA W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 300 120 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 300 180 0 0 {name=l16 lab=sm}
C {lab_pin.sym} 280 150 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=RSB W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 300 220 0 0 {name=l18 lab=sm}
C {lab_pin.sym} 300 280 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 280 250 0 0 {name=l20 lab=vss}
T {Cascodes W=56 L=0.25 nf=8: the only tail device on the source node (32 fF of drain junction and Cgd at tt)} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 350 0 0 {name=M3C L=0.25 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 320 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 160 350 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 200 380 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 200 350 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 350 0 0 {name=M4C L=0.25 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 320 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 360 350 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 400 380 0 0 {name=l27 lab=tn}
C {lab_pin.sym} 400 350 0 0 {name=l28 lab=vss}
T {Tails W=240 L=0.5 nf=24: 12 x the reference (ib = V_BG/R_x, 99 uA at tt): 1.19 mA each, 1.0 (ss, 125 C) to 1.4 mA (ff, -40 C)} 40 400 0 0 0.2 0.2 {}
T {Tail output resistance ro_c (1 + gm_c ro_b): 22 kOhm or more, 120 x Rs/2 (against 50 x)} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 500 0 0 {name=M3 L=0.5 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 160 500 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 200 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 200 500 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 500 0 0 {name=M4 L=0.5 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l33 lab=tn}
C {lab_pin.sym} 360 500 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 400 530 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 400 500 0 0 {name=l36 lab=vss}
T {Reference: ib (100 uA) through M5C, M5 at the tails' density; M5 gate from the top keeps Vds(M5) = Vds(M3)} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=M5C L=0.25 W=4.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l37 lab=ib}
C {lab_pin.sym} 600 300 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 640 330 0 0 {name=l39 lab=nr}
C {lab_pin.sym} 640 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 500 0 0 {name=M5 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=l41 lab=nr}
C {lab_pin.sym} 600 500 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 640 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 640 500 0 0 {name=l44 lab=vss}
T {vcas = Vgs(cascode) + I2*Rb: Mb at the cascodes' density, I2 = 25 uA} 900 230 0 0 0.2 0.2 {}
T {Rb = 8 Ru: I2*Rb = 0.22 V at every corner, 0.05 V or more above the bottom tails' Vdsat} 900 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M6 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 880 500 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 920 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 920 130 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 920 100 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 1120 130 0 0 {name=l55 lab=vcas}
C {lab_pin.sym} 1120 100 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MB L=0.25 W=1.17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l57 lab=vcas}
C {lab_pin.sym} 1080 300 0 0 {name=l58 lab=vcas}
C {lab_pin.sym} 1120 330 0 0 {name=l59 lab=rb}
C {lab_pin.sym} 1120 300 0 0 {name=l60 lab=vss}
T {Rb = 8 Ru in series, 8.7 kOhm} 1230 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RB[7:0] W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l61 lab=rb,rbs[6:0]}
C {lab_pin.sym} 1200 530 0 0 {name=l62 lab=rbs[6:0],vss}
C {lab_pin.sym} 1180 500 0 0 {name=l63 lab=vss}
T {Output wire to the six slicers (about 150 um of met2, 30 fF a side): in the level above, where the slicers are} 760 -330 0 0 0.2 0.2 {}
T {Bank per side, grounded: C0 = 17 Cm fixed and 31 units of 2 Cm; unit i is on when ccode > i, so that one code step switches one unit a side and code n gives 17 + 2 n Cm; Cm = MIM W=L=5.21 (57.5 fF)} -40 600 0 0 0.2 0.2 {}
T {C0 is twice the replica's 8 Cm plus one unit: half a step, so that ccode (the lower code of the dither pair) sits centred. 17, not 25: the drawn source nodes carry about 12 Cm of wiring, MIM fringe and off-unit load (extraction), which moved the codes down by 5} -40 620 0 0 0.2 0.2 {}
T {Unit i = 0..30 at row a = i div 8, column b = i mod 8; a vector's instance k takes the k-th net of each label, unit 30 first. Slot 31 (row 3, column 7) is never on: the drawn array holds the fixed bank's 17th Cm and dummies there} -40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C0P model=cap_mim_m3_1 W=5.21 L=5.21 MF=17 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l64 lab=sp}
C {lab_pin.sym} 0 730 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1050 0 0 {name=C0N model=cap_mim_m3_1 W=5.21 L=5.21 MF=17 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=l96 lab=sn}
C {lab_pin.sym} 0 1080 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CUP[30:0] model=cap_mim_m3_1 W=5.21 L=5.21 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l200 lab=sp}
C {lab_pin.sym} 200 730 0 0 {name=l201 lab=xp[30:0]}
C {sky130_fd_pr/nfet_01v8.sym} 180 850 0 0 {name=MSP[30:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 820 0 0 {name=l202 lab=xp[30:0]}
C {lab_pin.sym} 160 850 0 0 {name=l203 lab=t[30:0]}
C {lab_pin.sym} 200 880 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 200 850 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1050 0 0 {name=CUN[30:0] model=cap_mim_m3_1 W=5.21 L=5.21 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 1020 0 0 {name=l206 lab=sn}
C {lab_pin.sym} 200 1080 0 0 {name=l207 lab=xn[30:0]}
C {sky130_fd_pr/nfet_01v8.sym} 180 1200 0 0 {name=MSN[30:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l208 lab=xn[30:0]}
C {lab_pin.sym} 160 1200 0 0 {name=l209 lab=t[30:0]}
C {lab_pin.sym} 200 1230 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 200 1200 0 0 {name=l211 lab=vss}
T {Switches W=2 L=0.15, 1 um per Cm: Ron*Cm about 50 ps adds to the zero's time constant (about 5 %, trimmed in the replica); off, 1.85 fF a switch at tt (0.9 fF per Cm: a single finger has no shared drain). One gate t[i]
switches the unit on both sides} 300 840 0 0 0.2 0.2 {}
T {Source-node parasitics per side: pair source junction, cascode drain junction and Cgd, off-switch drains in series
with their units, Rs poly to substrate (3 fF). The wiring of the source nodes and of vcas is the drawn layout's, from extraction.
The replica's C1 carries half of the fixed part (trim MIM there), term by term, so the zero tracks it.
Pair Cgs goes to the input: it moves the first pole, not the zero.} -40 1300 0 0 0.2 0.2 {}
T {Unit gate, an OAI21: t[i] = NOT((ner[a] OR ncol[b]) AND ngt[a]) = (A > a) OR (A = a AND B > b) = (ccode > i),
A = 2 c4 + c3, B = 4 c2 + 2 c1 + c0. Row 3: ngt tied to vdd, ner is ngt[2]; row 1: ngt is nc4; column 7: ncol tied to vdd.
Minimum devices, pfet 0.84, nfet 0.42: ccode moves rarely, and a weak gate into its two 2 um switch gates (about 7 fF)
filters the predecoder's short transient states during a code step.} -40 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MUPG[30:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l213 lab=vdd*7,ngt[2]*8,nc4*8,ngt[0]*8}
C {lab_pin.sym} 20 1630 0 0 {name=l214 lab=t[30:0]}
C {lab_pin.sym} 20 1600 0 0 {name=l215 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MUPE[30:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l217 lab=ngt[2]*7,ner[2]*8,ner[1]*8,ner[0]*8}
C {lab_pin.sym} 320 1630 0 0 {name=l218 lab=u[30:0]}
C {lab_pin.sym} 320 1600 0 0 {name=l219 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1750 0 0 {name=MUPC[30:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1720 0 0 {name=l220 lab=u[30:0]}
C {lab_pin.sym} 280 1750 0 0 {name=l221 lab=ncol[6:0],vdd,ncol[6:0],vdd,ncol[6:0],vdd,ncol[6:0]}
C {lab_pin.sym} 320 1780 0 0 {name=l222 lab=t[30:0]}
C {lab_pin.sym} 320 1750 0 0 {name=l223 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MUNG[30:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l224 lab=t[30:0]}
C {lab_pin.sym} -20 1900 0 0 {name=l225 lab=vdd*7,ngt[2]*8,nc4*8,ngt[0]*8}
C {lab_pin.sym} 20 1930 0 0 {name=l226 lab=k[30:0]}
C {lab_pin.sym} 20 1900 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2050 0 0 {name=MUNE[30:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2020 0 0 {name=l228 lab=k[30:0]}
C {lab_pin.sym} -20 2050 0 0 {name=l229 lab=ngt[2]*7,ner[2]*8,ner[1]*8,ner[0]*8}
C {lab_pin.sym} 20 2080 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 20 2050 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2050 0 0 {name=MUNC[30:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2020 0 0 {name=l232 lab=k[30:0]}
C {lab_pin.sym} 280 2050 0 0 {name=l233 lab=ncol[6:0],vdd,ncol[6:0],vdd,ncol[6:0],vdd,ncol[6:0]}
C {lab_pin.sym} 320 2080 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 320 2050 0 0 {name=l235 lab=vss}
T {Predecoder, static CMOS, nfet W=0.42, pfet W=0.84, L=0.15. The series stacks of 2 and 3 are not widened: ccode moves
rarely and a slower edge is harmless (the unit gates filter it). ngt1 is nc4; ngt3 and ncol7 are vdd, ner3 is ngt[2].} -40 1880 0 0 0.2 0.2 {}
T {nc4 = INV(c4)} -20 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MDNC4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l237 lab=c4}
C {lab_pin.sym} 20 2130 0 0 {name=l238 lab=nc4}
C {lab_pin.sym} 20 2100 0 0 {name=l239 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MDNC4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l240 lab=nc4}
C {lab_pin.sym} -20 2400 0 0 {name=l241 lab=c4}
C {lab_pin.sym} 20 2430 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l243 lab=vss}
T {nc3 = INV(c3)} 430 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 2100 0 0 {name=MDNC3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2070 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 430 2100 0 0 {name=l245 lab=c3}
C {lab_pin.sym} 470 2130 0 0 {name=l246 lab=nc3}
C {lab_pin.sym} 470 2100 0 0 {name=l247 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 2400 0 0 {name=MDNC3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2370 0 0 {name=l248 lab=nc3}
C {lab_pin.sym} 430 2400 0 0 {name=l249 lab=c3}
C {lab_pin.sym} 470 2430 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 470 2400 0 0 {name=l251 lab=vss}
T {ngt[0] = NOR2(c4, c3)} 880 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2100 0 0 {name=MDNGT0PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 880 2100 0 0 {name=l253 lab=c4}
C {lab_pin.sym} 920 2130 0 0 {name=l254 lab=ngt0s1}
C {lab_pin.sym} 920 2100 0 0 {name=l255 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2250 0 0 {name=MDNGT0PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2220 0 0 {name=l256 lab=ngt0s1}
C {lab_pin.sym} 880 2250 0 0 {name=l257 lab=c3}
C {lab_pin.sym} 920 2280 0 0 {name=l258 lab=ngt[0]}
C {lab_pin.sym} 920 2250 0 0 {name=l259 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2550 0 0 {name=MDNGT0NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2520 0 0 {name=l260 lab=ngt[0]}
C {lab_pin.sym} 880 2550 0 0 {name=l261 lab=c4}
C {lab_pin.sym} 920 2580 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 920 2550 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 2550 0 0 {name=MDNGT0NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 2520 0 0 {name=l264 lab=ngt[0]}
C {lab_pin.sym} 1030 2550 0 0 {name=l265 lab=c3}
C {lab_pin.sym} 1070 2580 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 1070 2550 0 0 {name=l267 lab=vss}
T {ngt[2] = NAND2(c4, c3)} 1330 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 2100 0 0 {name=MDNGT2PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2070 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 1330 2100 0 0 {name=l269 lab=c4}
C {lab_pin.sym} 1370 2130 0 0 {name=l270 lab=ngt[2]}
C {lab_pin.sym} 1370 2100 0 0 {name=l271 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2100 0 0 {name=MDNGT2PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1480 2100 0 0 {name=l273 lab=c3}
C {lab_pin.sym} 1520 2130 0 0 {name=l274 lab=ngt[2]}
C {lab_pin.sym} 1520 2100 0 0 {name=l275 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2400 0 0 {name=MDNGT2NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2370 0 0 {name=l276 lab=ngt[2]}
C {lab_pin.sym} 1330 2400 0 0 {name=l277 lab=c4}
C {lab_pin.sym} 1370 2430 0 0 {name=l278 lab=ngt2s1}
C {lab_pin.sym} 1370 2400 0 0 {name=l279 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2550 0 0 {name=MDNGT2NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2520 0 0 {name=l280 lab=ngt2s1}
C {lab_pin.sym} 1330 2550 0 0 {name=l281 lab=c3}
C {lab_pin.sym} 1370 2580 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 1370 2550 0 0 {name=l283 lab=vss}
T {ner[0] = INV(ngt[0])} 1780 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=MDNER0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 1780 2100 0 0 {name=l285 lab=ngt[0]}
C {lab_pin.sym} 1820 2130 0 0 {name=l286 lab=ner[0]}
C {lab_pin.sym} 1820 2100 0 0 {name=l287 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MDNER0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l288 lab=ner[0]}
C {lab_pin.sym} 1780 2400 0 0 {name=l289 lab=ngt[0]}
C {lab_pin.sym} 1820 2430 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=l291 lab=vss}
T {ner[1] = NAND2(nc4, c3)} 2230 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 2100 0 0 {name=MDNER1PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 2070 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 2230 2100 0 0 {name=l293 lab=nc4}
C {lab_pin.sym} 2270 2130 0 0 {name=l294 lab=ner[1]}
C {lab_pin.sym} 2270 2100 0 0 {name=l295 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2100 0 0 {name=MDNER1PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 2380 2100 0 0 {name=l297 lab=c3}
C {lab_pin.sym} 2420 2130 0 0 {name=l298 lab=ner[1]}
C {lab_pin.sym} 2420 2100 0 0 {name=l299 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2250 2400 0 0 {name=MDNER1NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 2370 0 0 {name=l300 lab=ner[1]}
C {lab_pin.sym} 2230 2400 0 0 {name=l301 lab=nc4}
C {lab_pin.sym} 2270 2430 0 0 {name=l302 lab=ner1s1}
C {lab_pin.sym} 2270 2400 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2250 2550 0 0 {name=MDNER1NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 2520 0 0 {name=l304 lab=ner1s1}
C {lab_pin.sym} 2230 2550 0 0 {name=l305 lab=c3}
C {lab_pin.sym} 2270 2580 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 2270 2550 0 0 {name=l307 lab=vss}
T {ner[2] = NAND2(c4, nc3)} 2680 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2100 0 0 {name=MDNER2PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2070 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} 2680 2100 0 0 {name=l309 lab=c4}
C {lab_pin.sym} 2720 2130 0 0 {name=l310 lab=ner[2]}
C {lab_pin.sym} 2720 2100 0 0 {name=l311 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2850 2100 0 0 {name=MDNER2PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 2070 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 2830 2100 0 0 {name=l313 lab=nc3}
C {lab_pin.sym} 2870 2130 0 0 {name=l314 lab=ner[2]}
C {lab_pin.sym} 2870 2100 0 0 {name=l315 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2400 0 0 {name=MDNER2NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2370 0 0 {name=l316 lab=ner[2]}
C {lab_pin.sym} 2680 2400 0 0 {name=l317 lab=c4}
C {lab_pin.sym} 2720 2430 0 0 {name=l318 lab=ner2s1}
C {lab_pin.sym} 2720 2400 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2550 0 0 {name=MDNER2NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2520 0 0 {name=l320 lab=ner2s1}
C {lab_pin.sym} 2680 2550 0 0 {name=l321 lab=nc3}
C {lab_pin.sym} 2720 2580 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 2720 2550 0 0 {name=l323 lab=vss}
T {ncol[0] = NOR3(c2, c1, c0)} -20 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2750 0 0 {name=MDNCOL0PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2720 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} -20 2750 0 0 {name=l325 lab=c2}
C {lab_pin.sym} 20 2780 0 0 {name=l326 lab=ncol0s1}
C {lab_pin.sym} 20 2750 0 0 {name=l327 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MDNCOL0PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2870 0 0 {name=l328 lab=ncol0s1}
C {lab_pin.sym} -20 2900 0 0 {name=l329 lab=c1}
C {lab_pin.sym} 20 2930 0 0 {name=l330 lab=ncol0s2}
C {lab_pin.sym} 20 2900 0 0 {name=l331 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 2750 0 0 {name=MDNCOL0PC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 2720 0 0 {name=l332 lab=ncol0s2}
C {lab_pin.sym} 130 2750 0 0 {name=l333 lab=c0}
C {lab_pin.sym} 170 2780 0 0 {name=l334 lab=ncol[0]}
C {lab_pin.sym} 170 2750 0 0 {name=l335 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MDNCOL0NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l336 lab=ncol[0]}
C {lab_pin.sym} -20 3200 0 0 {name=l337 lab=c2}
C {lab_pin.sym} 20 3230 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l339 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 3200 0 0 {name=MDNCOL0NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 3170 0 0 {name=l340 lab=ncol[0]}
C {lab_pin.sym} 130 3200 0 0 {name=l341 lab=c1}
C {lab_pin.sym} 170 3230 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 170 3200 0 0 {name=l343 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3200 0 0 {name=MDNCOL0NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3170 0 0 {name=l344 lab=ncol[0]}
C {lab_pin.sym} 280 3200 0 0 {name=l345 lab=c0}
C {lab_pin.sym} 320 3230 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 320 3200 0 0 {name=l347 lab=vss}
T {ncol[1] = NOR2(c2, c1)} 430 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 2750 0 0 {name=MDNCOL1PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2720 0 0 {name=l348 lab=vdd}
C {lab_pin.sym} 430 2750 0 0 {name=l349 lab=c2}
C {lab_pin.sym} 470 2780 0 0 {name=l350 lab=ncol1s1}
C {lab_pin.sym} 470 2750 0 0 {name=l351 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 2900 0 0 {name=MDNCOL1PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2870 0 0 {name=l352 lab=ncol1s1}
C {lab_pin.sym} 430 2900 0 0 {name=l353 lab=c1}
C {lab_pin.sym} 470 2930 0 0 {name=l354 lab=ncol[1]}
C {lab_pin.sym} 470 2900 0 0 {name=l355 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 3200 0 0 {name=MDNCOL1NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 3170 0 0 {name=l356 lab=ncol[1]}
C {lab_pin.sym} 430 3200 0 0 {name=l357 lab=c2}
C {lab_pin.sym} 470 3230 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 470 3200 0 0 {name=l359 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 3200 0 0 {name=MDNCOL1NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l360 lab=ncol[1]}
C {lab_pin.sym} 580 3200 0 0 {name=l361 lab=c1}
C {lab_pin.sym} 620 3230 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 620 3200 0 0 {name=l363 lab=vss}
T {ncol[2] = AOI21: NOT(c1 c0 + c2)} 880 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2750 0 0 {name=MDNCOL2PC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2720 0 0 {name=l364 lab=vdd}
C {lab_pin.sym} 880 2750 0 0 {name=l365 lab=c2}
C {lab_pin.sym} 920 2780 0 0 {name=l366 lab=ncol2s1}
C {lab_pin.sym} 920 2750 0 0 {name=l367 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2900 0 0 {name=MDNCOL2PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2870 0 0 {name=l368 lab=ncol2s1}
C {lab_pin.sym} 880 2900 0 0 {name=l369 lab=c1}
C {lab_pin.sym} 920 2930 0 0 {name=l370 lab=ncol[2]}
C {lab_pin.sym} 920 2900 0 0 {name=l371 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1050 2900 0 0 {name=MDNCOL2PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 2870 0 0 {name=l372 lab=ncol2s1}
C {lab_pin.sym} 1030 2900 0 0 {name=l373 lab=c0}
C {lab_pin.sym} 1070 2930 0 0 {name=l374 lab=ncol[2]}
C {lab_pin.sym} 1070 2900 0 0 {name=l375 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3050 0 0 {name=MDNCOL2NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3020 0 0 {name=l376 lab=ncol[2]}
C {lab_pin.sym} 880 3050 0 0 {name=l377 lab=c1}
C {lab_pin.sym} 920 3080 0 0 {name=l378 lab=ncol2s2}
C {lab_pin.sym} 920 3050 0 0 {name=l379 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3200 0 0 {name=MDNCOL2NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3170 0 0 {name=l380 lab=ncol2s2}
C {lab_pin.sym} 880 3200 0 0 {name=l381 lab=c0}
C {lab_pin.sym} 920 3230 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 920 3200 0 0 {name=l383 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 3050 0 0 {name=MDNCOL2NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 3020 0 0 {name=l384 lab=ncol[2]}
C {lab_pin.sym} 1030 3050 0 0 {name=l385 lab=c2}
C {lab_pin.sym} 1070 3080 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 1070 3050 0 0 {name=l387 lab=vss}
T {ncol[3] = INV(c2)} 1330 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 2750 0 0 {name=MDNCOL3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2720 0 0 {name=l388 lab=vdd}
C {lab_pin.sym} 1330 2750 0 0 {name=l389 lab=c2}
C {lab_pin.sym} 1370 2780 0 0 {name=l390 lab=ncol[3]}
C {lab_pin.sym} 1370 2750 0 0 {name=l391 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 3050 0 0 {name=MDNCOL3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 3020 0 0 {name=l392 lab=ncol[3]}
C {lab_pin.sym} 1330 3050 0 0 {name=l393 lab=c2}
C {lab_pin.sym} 1370 3080 0 0 {name=l394 lab=vss}
C {lab_pin.sym} 1370 3050 0 0 {name=l395 lab=vss}
T {ncol[4] = OAI21: NOT((c1 + c0) c2)} 1780 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2750 0 0 {name=MDNCOL4PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2720 0 0 {name=l396 lab=vdd}
C {lab_pin.sym} 1780 2750 0 0 {name=l397 lab=c1}
C {lab_pin.sym} 1820 2780 0 0 {name=l398 lab=ncol4s1}
C {lab_pin.sym} 1820 2750 0 0 {name=l399 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2900 0 0 {name=MDNCOL4PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2870 0 0 {name=l400 lab=ncol4s1}
C {lab_pin.sym} 1780 2900 0 0 {name=l401 lab=c0}
C {lab_pin.sym} 1820 2930 0 0 {name=l402 lab=ncol[4]}
C {lab_pin.sym} 1820 2900 0 0 {name=l403 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 2750 0 0 {name=MDNCOL4PC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 2720 0 0 {name=l404 lab=vdd}
C {lab_pin.sym} 1930 2750 0 0 {name=l405 lab=c2}
C {lab_pin.sym} 1970 2780 0 0 {name=l406 lab=ncol[4]}
C {lab_pin.sym} 1970 2750 0 0 {name=l407 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3050 0 0 {name=MDNCOL4NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3020 0 0 {name=l408 lab=ncol[4]}
C {lab_pin.sym} 1780 3050 0 0 {name=l409 lab=c2}
C {lab_pin.sym} 1820 3080 0 0 {name=l410 lab=ncol4s2}
C {lab_pin.sym} 1820 3050 0 0 {name=l411 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3200 0 0 {name=MDNCOL4NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 0 {name=l412 lab=ncol4s2}
C {lab_pin.sym} 1780 3200 0 0 {name=l413 lab=c1}
C {lab_pin.sym} 1820 3230 0 0 {name=l414 lab=vss}
C {lab_pin.sym} 1820 3200 0 0 {name=l415 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 3200 0 0 {name=MDNCOL4NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 3170 0 0 {name=l416 lab=ncol4s2}
C {lab_pin.sym} 1930 3200 0 0 {name=l417 lab=c0}
C {lab_pin.sym} 1970 3230 0 0 {name=l418 lab=vss}
C {lab_pin.sym} 1970 3200 0 0 {name=l419 lab=vss}
T {ncol[5] = NAND2(c2, c1)} 2230 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 2750 0 0 {name=MDNCOL5PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 2720 0 0 {name=l420 lab=vdd}
C {lab_pin.sym} 2230 2750 0 0 {name=l421 lab=c2}
C {lab_pin.sym} 2270 2780 0 0 {name=l422 lab=ncol[5]}
C {lab_pin.sym} 2270 2750 0 0 {name=l423 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2750 0 0 {name=MDNCOL5PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2720 0 0 {name=l424 lab=vdd}
C {lab_pin.sym} 2380 2750 0 0 {name=l425 lab=c1}
C {lab_pin.sym} 2420 2780 0 0 {name=l426 lab=ncol[5]}
C {lab_pin.sym} 2420 2750 0 0 {name=l427 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2250 3050 0 0 {name=MDNCOL5NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 3020 0 0 {name=l428 lab=ncol[5]}
C {lab_pin.sym} 2230 3050 0 0 {name=l429 lab=c2}
C {lab_pin.sym} 2270 3080 0 0 {name=l430 lab=ncol5s1}
C {lab_pin.sym} 2270 3050 0 0 {name=l431 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2250 3200 0 0 {name=MDNCOL5NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 3170 0 0 {name=l432 lab=ncol5s1}
C {lab_pin.sym} 2230 3200 0 0 {name=l433 lab=c1}
C {lab_pin.sym} 2270 3230 0 0 {name=l434 lab=vss}
C {lab_pin.sym} 2270 3200 0 0 {name=l435 lab=vss}
T {ncol[6] = NAND3(c2, c1, c0)} 2680 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2750 0 0 {name=MDNCOL6PA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2720 0 0 {name=l436 lab=vdd}
C {lab_pin.sym} 2680 2750 0 0 {name=l437 lab=c2}
C {lab_pin.sym} 2720 2780 0 0 {name=l438 lab=ncol[6]}
C {lab_pin.sym} 2720 2750 0 0 {name=l439 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2850 2750 0 0 {name=MDNCOL6PB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 2720 0 0 {name=l440 lab=vdd}
C {lab_pin.sym} 2830 2750 0 0 {name=l441 lab=c1}
C {lab_pin.sym} 2870 2780 0 0 {name=l442 lab=ncol[6]}
C {lab_pin.sym} 2870 2750 0 0 {name=l443 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2750 0 0 {name=MDNCOL6PC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2720 0 0 {name=l444 lab=vdd}
C {lab_pin.sym} 2980 2750 0 0 {name=l445 lab=c0}
C {lab_pin.sym} 3020 2780 0 0 {name=l446 lab=ncol[6]}
C {lab_pin.sym} 3020 2750 0 0 {name=l447 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3050 0 0 {name=MDNCOL6NA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 3020 0 0 {name=l448 lab=ncol[6]}
C {lab_pin.sym} 2680 3050 0 0 {name=l449 lab=c2}
C {lab_pin.sym} 2720 3080 0 0 {name=l450 lab=ncol6s1}
C {lab_pin.sym} 2720 3050 0 0 {name=l451 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3200 0 0 {name=MDNCOL6NB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 3170 0 0 {name=l452 lab=ncol6s1}
C {lab_pin.sym} 2680 3200 0 0 {name=l453 lab=c1}
C {lab_pin.sym} 2720 3230 0 0 {name=l454 lab=ncol6s2}
C {lab_pin.sym} 2720 3200 0 0 {name=l455 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2850 3050 0 0 {name=MDNCOL6NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 3020 0 0 {name=l456 lab=ncol6s2}
C {lab_pin.sym} 2830 3050 0 0 {name=l457 lab=c0}
C {lab_pin.sym} 2870 3080 0 0 {name=l458 lab=vss}
C {lab_pin.sym} 2870 3050 0 0 {name=l459 lab=vss}
