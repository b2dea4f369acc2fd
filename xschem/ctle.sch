v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RD: W=5.73 L=2.45 x2, about 106 Ohm; DC gain RD/(Rs/2) with 1/gm; 0.33 V drop at 3.1 mA; two strips share the current} 140 -300 0 0 0.2 0.2 {}
T {Pair W=300 L=0.15 nf=60: moderate inversion; widest Vgs saving for tail headroom at 1.0 V input CM} 80 -80 0 0 0.2 0.2 {}
T {Rs = 4 Ru in parallel, 271 Ohm} 320 130 0 0 0.2 0.2 {}
T {Tails W=700 L=0.5 nf=70: 35x the diode, 3.1 mA each; only 0.22 V across them, near triode (see note)} 80 360 0 0 0.2 0.2 {}
T {Diode W=20 L=0.5 nf=2: takes ib (100 uA), Vgs about 0.8 V} 560 360 0 0 0.2 0.2 {}
T {Bank per side: C0 = 50 Cm fixed; bits 2, 4, 8, 16, 32 Cm} -40 420 0 0 0.2 0.2 {}
T {Switches 1.5 um per Cm, L=0.15: Ron*C about 30 ps, off drain about 1 fF per Cm} -40 720 0 0 0.2 0.2 {}
T {Source-node parasitics per side: pair source junction, tail drain (junction, overlap, intrinsic),
off-switch drains in series with their bits, Rs poly to substrate (about 2 fF), wire Cw3/Cw4.
Pair Cgs goes to the input: it moves the first pole, not the zero.
Hazard: tail output resistance (about 0.5 kOhm) shunts Rs/2 and tail drain capacitance (about 0.5 pF)
loads the source node; the two move the zero in opposite directions.} -40 1080 0 0 0.2 0.2 {}
T {Cw1, Cw2: output wire to six slicers, about 150 um of met2, 30 fF} 760 -300 0 0 0.2 0.2 {}
T {Cw3, Cw4: source node across the bank, about 100 um of met3, 20 fF} 860 420 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -300 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -270 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=c4}
C {ipin.sym} -400 -190 0 0 {name=p6 lab=c3}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=c2}
C {ipin.sym} -400 -130 0 0 {name=p8 lab=c1}
C {ipin.sym} -400 -100 0 0 {name=p9 lab=c0}
C {ipin.sym} -400 -50 0 0 {name=p10 lab=ib}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RD1 W=5.73 L=2.45 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RD2 W=5.73 L=2.45 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 400 -230 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 400 -170 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M1 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 160 0 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=sp}
C {lab_pin.sym} 200 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=M2 L=0.15 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 360 0 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=Rs W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 300 120 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 300 180 0 0 {name=l16 lab=sn}
C {lab_pin.sym} 280 150 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 0 {name=M3 L=0.5 W=700 nf=70 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l18 lab=sp}
C {lab_pin.sym} 160 300 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 200 330 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 200 300 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 300 0 0 {name=M4 L=0.5 W=700 nf=70 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l22 lab=sn}
C {lab_pin.sym} 360 300 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 400 330 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 400 300 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 620 330 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C0p model=cap_mim_m3_1 W=5 L=5 MF=50 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l30 lab=sp}
C {lab_pin.sym} 0 530 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 500 0 0 {name=C1p model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 150 470 0 0 {name=l32 lab=sp}
C {lab_pin.sym} 150 530 0 0 {name=l33 lab=xp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C2p model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l34 lab=sp}
C {lab_pin.sym} 300 530 0 0 {name=l35 lab=xp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 500 0 0 {name=C3p model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
C {lab_pin.sym} 450 470 0 0 {name=l36 lab=sp}
C {lab_pin.sym} 450 530 0 0 {name=l37 lab=xp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C4p model=cap_mim_m3_1 W=5 L=5 MF=16 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l38 lab=sp}
C {lab_pin.sym} 600 530 0 0 {name=l39 lab=xp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 500 0 0 {name=C5p model=cap_mim_m3_1 W=5 L=5 MF=32 spiceprefix=X}
C {lab_pin.sym} 750 470 0 0 {name=l40 lab=sp}
C {lab_pin.sym} 750 530 0 0 {name=l41 lab=xp4}
C {sky130_fd_pr/nfet_01v8.sym} 130 650 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 620 0 0 {name=l42 lab=xp0}
C {lab_pin.sym} 110 650 0 0 {name=l43 lab=c0}
C {lab_pin.sym} 150 680 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 150 650 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 650 0 0 {name=M7 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 620 0 0 {name=l46 lab=xp1}
C {lab_pin.sym} 260 650 0 0 {name=l47 lab=c1}
C {lab_pin.sym} 300 680 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 300 650 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 650 0 0 {name=M8 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 620 0 0 {name=l50 lab=xp2}
C {lab_pin.sym} 410 650 0 0 {name=l51 lab=c2}
C {lab_pin.sym} 450 680 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 450 650 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 650 0 0 {name=M9 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 620 0 0 {name=l54 lab=xp3}
C {lab_pin.sym} 560 650 0 0 {name=l55 lab=c3}
C {lab_pin.sym} 600 680 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 600 650 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 730 650 0 0 {name=M10 L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 620 0 0 {name=l58 lab=xp4}
C {lab_pin.sym} 710 650 0 0 {name=l59 lab=c4}
C {lab_pin.sym} 750 680 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 750 650 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=C0n model=cap_mim_m3_1 W=5 L=5 MF=50 spiceprefix=X}
C {lab_pin.sym} 0 820 0 0 {name=l62 lab=sn}
C {lab_pin.sym} 0 880 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 850 0 0 {name=C1n model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 150 820 0 0 {name=l64 lab=sn}
C {lab_pin.sym} 150 880 0 0 {name=l65 lab=xn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 850 0 0 {name=C2n model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 820 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 300 880 0 0 {name=l67 lab=xn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 850 0 0 {name=C3n model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
C {lab_pin.sym} 450 820 0 0 {name=l68 lab=sn}
C {lab_pin.sym} 450 880 0 0 {name=l69 lab=xn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 850 0 0 {name=C4n model=cap_mim_m3_1 W=5 L=5 MF=16 spiceprefix=X}
C {lab_pin.sym} 600 820 0 0 {name=l70 lab=sn}
C {lab_pin.sym} 600 880 0 0 {name=l71 lab=xn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 850 0 0 {name=C5n model=cap_mim_m3_1 W=5 L=5 MF=32 spiceprefix=X}
C {lab_pin.sym} 750 820 0 0 {name=l72 lab=sn}
C {lab_pin.sym} 750 880 0 0 {name=l73 lab=xn4}
C {sky130_fd_pr/nfet_01v8.sym} 130 1000 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 970 0 0 {name=l74 lab=xn0}
C {lab_pin.sym} 110 1000 0 0 {name=l75 lab=c0}
C {lab_pin.sym} 150 1030 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 150 1000 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 1000 0 0 {name=M12 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l78 lab=xn1}
C {lab_pin.sym} 260 1000 0 0 {name=l79 lab=c1}
C {lab_pin.sym} 300 1030 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 300 1000 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 1000 0 0 {name=M13 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 970 0 0 {name=l82 lab=xn2}
C {lab_pin.sym} 410 1000 0 0 {name=l83 lab=c2}
C {lab_pin.sym} 450 1030 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 450 1000 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 1000 0 0 {name=M14 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l86 lab=xn3}
C {lab_pin.sym} 560 1000 0 0 {name=l87 lab=c3}
C {lab_pin.sym} 600 1030 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 600 1000 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 730 1000 0 0 {name=M15 L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 970 0 0 {name=l90 lab=xn4}
C {lab_pin.sym} 710 1000 0 0 {name=l91 lab=c4}
C {lab_pin.sym} 750 1030 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 750 1000 0 0 {name=l93 lab=vss}
C {capa.sym} 800 -200 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -230 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 800 -170 0 0 {name=l95 lab=vss}
C {capa.sym} 900 -200 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -230 0 0 {name=l96 lab=outn}
C {lab_pin.sym} 900 -170 0 0 {name=l97 lab=vss}
C {capa.sym} 900 500 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 470 0 0 {name=l98 lab=sp}
C {lab_pin.sym} 900 530 0 0 {name=l99 lab=vss}
C {capa.sym} 900 850 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 820 0 0 {name=l100 lab=sn}
C {lab_pin.sym} 900 880 0 0 {name=l101 lab=vss}
