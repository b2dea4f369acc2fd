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
T {Bank per side, grounded: C0 = 25 Cm fixed, bits 2, 4, 8, 16, 32 Cm; Cm = MIM W=L=5.21 (57.5 fF)} -40 620 0 0 0.2 0.2 {}
T {C0 is twice the replica's 12 Cm plus one unit: half a step, so that ccode (the lower code of the dither pair) sits centred} -40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C0P model=cap_mim_m3_1 W=5.21 L=5.21 MF=25 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l64 lab=sp}
C {lab_pin.sym} 0 730 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 700 0 0 {name=C1P model=cap_mim_m3_1 W=5.21 L=5.21 MF=2 spiceprefix=X}
C {lab_pin.sym} 150 670 0 0 {name=l66 lab=sp}
C {lab_pin.sym} 150 730 0 0 {name=l67 lab=xp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=C2P model=cap_mim_m3_1 W=5.21 L=5.21 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l68 lab=sp}
C {lab_pin.sym} 300 730 0 0 {name=l69 lab=xp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 700 0 0 {name=C3P model=cap_mim_m3_1 W=5.21 L=5.21 MF=8 spiceprefix=X}
C {lab_pin.sym} 450 670 0 0 {name=l70 lab=sp}
C {lab_pin.sym} 450 730 0 0 {name=l71 lab=xp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=C4P model=cap_mim_m3_1 W=5.21 L=5.21 MF=16 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l72 lab=sp}
C {lab_pin.sym} 600 730 0 0 {name=l73 lab=xp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 700 0 0 {name=C5P model=cap_mim_m3_1 W=5.21 L=5.21 MF=32 spiceprefix=X}
C {lab_pin.sym} 750 670 0 0 {name=l74 lab=sp}
C {lab_pin.sym} 750 730 0 0 {name=l75 lab=xp4}
C {sky130_fd_pr/nfet_01v8.sym} 130 850 0 0 {name=MSP0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 820 0 0 {name=l76 lab=xp0}
C {lab_pin.sym} 110 850 0 0 {name=l77 lab=c0}
C {lab_pin.sym} 150 880 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 150 850 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 850 0 0 {name=MSP1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 820 0 0 {name=l80 lab=xp1}
C {lab_pin.sym} 260 850 0 0 {name=l81 lab=c1}
C {lab_pin.sym} 300 880 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 300 850 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 850 0 0 {name=MSP2 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 820 0 0 {name=l84 lab=xp2}
C {lab_pin.sym} 410 850 0 0 {name=l85 lab=c2}
C {lab_pin.sym} 450 880 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 450 850 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 850 0 0 {name=MSP3 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 820 0 0 {name=l88 lab=xp3}
C {lab_pin.sym} 560 850 0 0 {name=l89 lab=c3}
C {lab_pin.sym} 600 880 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 600 850 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 730 850 0 0 {name=MSP4 L=0.15 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 820 0 0 {name=l92 lab=xp4}
C {lab_pin.sym} 710 850 0 0 {name=l93 lab=c4}
C {lab_pin.sym} 750 880 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 750 850 0 0 {name=l95 lab=vss}
T {Switches 1 um per Cm in 2 um fingers, L=0.15: Ron*Cm about 50 ps adds to the zero's time constant (about 5 %, trimmed in the replica); off, about 0.7 fF per Cm} -40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1050 0 0 {name=C0N model=cap_mim_m3_1 W=5.21 L=5.21 MF=25 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=l96 lab=sn}
C {lab_pin.sym} 0 1080 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1050 0 0 {name=C1N model=cap_mim_m3_1 W=5.21 L=5.21 MF=2 spiceprefix=X}
C {lab_pin.sym} 150 1020 0 0 {name=l98 lab=sn}
C {lab_pin.sym} 150 1080 0 0 {name=l99 lab=xn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1050 0 0 {name=C2N model=cap_mim_m3_1 W=5.21 L=5.21 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 1020 0 0 {name=l100 lab=sn}
C {lab_pin.sym} 300 1080 0 0 {name=l101 lab=xn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1050 0 0 {name=C3N model=cap_mim_m3_1 W=5.21 L=5.21 MF=8 spiceprefix=X}
C {lab_pin.sym} 450 1020 0 0 {name=l102 lab=sn}
C {lab_pin.sym} 450 1080 0 0 {name=l103 lab=xn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1050 0 0 {name=C4N model=cap_mim_m3_1 W=5.21 L=5.21 MF=16 spiceprefix=X}
C {lab_pin.sym} 600 1020 0 0 {name=l104 lab=sn}
C {lab_pin.sym} 600 1080 0 0 {name=l105 lab=xn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1050 0 0 {name=C5N model=cap_mim_m3_1 W=5.21 L=5.21 MF=32 spiceprefix=X}
C {lab_pin.sym} 750 1020 0 0 {name=l106 lab=sn}
C {lab_pin.sym} 750 1080 0 0 {name=l107 lab=xn4}
C {sky130_fd_pr/nfet_01v8.sym} 130 1200 0 0 {name=MSN0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 1170 0 0 {name=l108 lab=xn0}
C {lab_pin.sym} 110 1200 0 0 {name=l109 lab=c0}
C {lab_pin.sym} 150 1230 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 150 1200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 1200 0 0 {name=MSN1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l112 lab=xn1}
C {lab_pin.sym} 260 1200 0 0 {name=l113 lab=c1}
C {lab_pin.sym} 300 1230 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 300 1200 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 1200 0 0 {name=MSN2 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 1170 0 0 {name=l116 lab=xn2}
C {lab_pin.sym} 410 1200 0 0 {name=l117 lab=c2}
C {lab_pin.sym} 450 1230 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 450 1200 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 1200 0 0 {name=MSN3 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l120 lab=xn3}
C {lab_pin.sym} 560 1200 0 0 {name=l121 lab=c3}
C {lab_pin.sym} 600 1230 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 600 1200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 730 1200 0 0 {name=MSN4 L=0.15 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 1170 0 0 {name=l124 lab=xn4}
C {lab_pin.sym} 710 1200 0 0 {name=l125 lab=c4}
C {lab_pin.sym} 750 1230 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 750 1200 0 0 {name=l127 lab=vss}
T {Source-node parasitics per side: pair source junction, cascode drain junction and Cgd, off-switch drains in series
with their bits, Rs poly to substrate (3 fF), wire Cw3/Cw4: 3.3 % of Cside at the typical balance, 4.9 % at ss (code 7).
The replica's C1 carries half of the fixed part (trim MIM there), term by term, so the zero tracks it.
Pair Cgs goes to the input: it moves the first pole, not the zero.} -40 1300 0 0 0.2 0.2 {}
T {Cw1, Cw2: output wire to six slicers, about 150 um of met2, 30 fF} 760 -330 0 0 0.2 0.2 {}
C {capa.sym} 800 -200 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -230 0 0 {name=l128 lab=outp}
C {lab_pin.sym} 800 -170 0 0 {name=l129 lab=vss}
C {capa.sym} 900 -200 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -230 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 900 -170 0 0 {name=l131 lab=vss}
T {Cw3, Cw4: source node across the bank, about 100 um of met3, 20 fF} 1000 620 0 0 0.2 0.2 {}
C {capa.sym} 1050 700 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 670 0 0 {name=l132 lab=sp}
C {lab_pin.sym} 1050 730 0 0 {name=l133 lab=vss}
C {capa.sym} 1050 1050 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 1020 0 0 {name=l134 lab=sn}
C {lab_pin.sym} 1050 1080 0 0 {name=l135 lab=vss}
T {Cw5: vcas to both cascodes, about 100 um, 10 fF} 1250 230 0 0 0.2 0.2 {}
C {capa.sym} 1300 300 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 270 0 0 {name=l136 lab=vcas}
C {lab_pin.sym} 1300 330 0 0 {name=l137 lab=vss}
