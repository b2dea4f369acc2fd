v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {step = 2 Iu RL = 2 (RL/Rx)(2/27) V_BG, 4 mV} -600 -760 0 0 0.3 0.3 {}
T {refp - refn = (code - 63.5) 4 mV; bit high steers into refn} -600 -730 0 0 0.3 0.3 {}
T {Rc: 2.5 Ru, CM near 1.42 V} 40 -420 0 0 0.2 0.2 {}
T {RL: 2.5 Ru, ratio to Rx} -320 -230 0 0 0.2 0.2 {}
T {RL: 2.5 Ru, ratio to Rx} 160 -230 0 0 0.2 0.2 {}
T {20 pF: 20 fC kick = 1 mV} -340 90 0 0 0.2 0.2 {}
T {20 pF: 20 fC kick = 1 mV} 200 90 0 0 0.2 0.2 {}
T {route to slicer, 50 um} -440 140 0 0 0.2 0.2 {}
T {route to slicer, 50 um} 320 140 0 0 0.2 0.2 {}
T {27 units: 10 uA in} 240 300 0 0 0.2 0.2 {}
T {Units W=0.5 L=8: Vov 0.2 V for matching, low lambda; 0.37 uA each} 240 330 0 0 0.2 0.2 {}
T {Switches: unit per LSB, equal density} 500 20 0 0 0.2 0.2 {}
T {2 units} 460 300 0 0 0.2 0.2 {}
T {4 units} 780 300 0 0 0.2 0.2 {}
T {8 units} 1100 300 0 0 0.2 0.2 {}
T {16 units} 1420 300 0 0 0.2 0.2 {}
T {32 units} 1740 300 0 0 0.2 0.2 {}
T {64 units} 2060 300 0 0 0.2 0.2 {}
T {128 units} 2380 300 0 0 0.2 0.2 {}
T {Inverters: min size, static} 660 430 0 0 0.2 0.2 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=b6}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=b5}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=b4}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=b3}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=b2}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=b1}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=b0}
C {opin.sym} -500 -600 0 0 {name=p8 lab=refp}
C {opin.sym} -500 -570 0 0 {name=p9 lab=refn}
C {ipin.sym} -600 -390 0 0 {name=p10 lab=ib}
C {iopin.sym} -600 -360 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -330 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=RC1 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=nc1}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RC2 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l4 lab=nc1}
C {lab_pin.sym} 0 -370 0 0 {name=l5 lab=nc2}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RC3 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 0 -330 0 0 {name=l7 lab=nc2}
C {lab_pin.sym} 0 -270 0 0 {name=l8 lab=vtop}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -120 -180 0 0 {name=RP1 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -120 -210 0 0 {name=l10 lab=vtop}
C {lab_pin.sym} -120 -150 0 0 {name=l11 lab=np1}
C {lab_pin.sym} -140 -180 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -120 -80 0 0 {name=RP2 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -120 -110 0 0 {name=l13 lab=np1}
C {lab_pin.sym} -120 -50 0 0 {name=l14 lab=np2}
C {lab_pin.sym} -140 -80 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -120 20 0 0 {name=RP3 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} -120 -10 0 0 {name=l16 lab=np2}
C {lab_pin.sym} -120 50 0 0 {name=l17 lab=refp}
C {lab_pin.sym} -140 20 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 -180 0 0 {name=RN1 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -210 0 0 {name=l19 lab=vtop}
C {lab_pin.sym} 120 -150 0 0 {name=l20 lab=nn1}
C {lab_pin.sym} 100 -180 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 -80 0 0 {name=RN2 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -110 0 0 {name=l22 lab=nn1}
C {lab_pin.sym} 120 -50 0 0 {name=l23 lab=nn2}
C {lab_pin.sym} 100 -80 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 20 0 0 {name=RN3 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 120 -10 0 0 {name=l25 lab=nn2}
C {lab_pin.sym} 120 50 0 0 {name=l26 lab=refn}
C {lab_pin.sym} 100 20 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 20 0 0 {name=CDP model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} -260 -10 0 0 {name=l28 lab=refp}
C {lab_pin.sym} -260 50 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 20 0 0 {name=CDN model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 260 -10 0 0 {name=l30 lab=refn}
C {lab_pin.sym} 260 50 0 0 {name=l31 lab=vss}
C {capa.sym} -360 20 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -360 -10 0 0 {name=l32 lab=refp}
C {lab_pin.sym} -360 50 0 0 {name=l33 lab=vss}
C {capa.sym} 360 20 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 -10 0 0 {name=l34 lab=refn}
C {lab_pin.sym} 360 50 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M0 L=8 W=0.5 nf=1 mult=27 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=ib}
C {lab_pin.sym} 320 280 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MP0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l40 lab=refp}
C {lab_pin.sym} 480 100 0 0 {name=l41 lab=bb0}
C {lab_pin.sym} 520 130 0 0 {name=l42 lab=t0}
C {lab_pin.sym} 520 100 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 100 0 0 {name=MN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 70 0 0 {name=l44 lab=refn}
C {lab_pin.sym} 640 100 0 0 {name=l45 lab=b0}
C {lab_pin.sym} 680 130 0 0 {name=l46 lab=t0}
C {lab_pin.sym} 680 100 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MC0 L=8 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l48 lab=t0}
C {lab_pin.sym} 480 250 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 520 280 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 250 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 220 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 640 250 0 0 {name=l53 lab=b0}
C {lab_pin.sym} 680 280 0 0 {name=l54 lab=bb0}
C {lab_pin.sym} 680 250 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 370 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 340 0 0 {name=l56 lab=bb0}
C {lab_pin.sym} 640 370 0 0 {name=l57 lab=b0}
C {lab_pin.sym} 680 400 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 680 370 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MP1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l60 lab=refp}
C {lab_pin.sym} 800 100 0 0 {name=l61 lab=bb1}
C {lab_pin.sym} 840 130 0 0 {name=l62 lab=t1}
C {lab_pin.sym} 840 100 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l64 lab=refn}
C {lab_pin.sym} 960 100 0 0 {name=l65 lab=b1}
C {lab_pin.sym} 1000 130 0 0 {name=l66 lab=t1}
C {lab_pin.sym} 1000 100 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 250 0 0 {name=MC1 L=8 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 220 0 0 {name=l68 lab=t1}
C {lab_pin.sym} 800 250 0 0 {name=l69 lab=ib}
C {lab_pin.sym} 840 280 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 840 250 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 250 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 960 250 0 0 {name=l73 lab=b1}
C {lab_pin.sym} 1000 280 0 0 {name=l74 lab=bb1}
C {lab_pin.sym} 1000 250 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 370 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 340 0 0 {name=l76 lab=bb1}
C {lab_pin.sym} 960 370 0 0 {name=l77 lab=b1}
C {lab_pin.sym} 1000 400 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1000 370 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MP2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l80 lab=refp}
C {lab_pin.sym} 1120 100 0 0 {name=l81 lab=bb2}
C {lab_pin.sym} 1160 130 0 0 {name=l82 lab=t2}
C {lab_pin.sym} 1160 100 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l84 lab=refn}
C {lab_pin.sym} 1280 100 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 1320 130 0 0 {name=l86 lab=t2}
C {lab_pin.sym} 1320 100 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 250 0 0 {name=MC2 L=8 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 220 0 0 {name=l88 lab=t2}
C {lab_pin.sym} 1120 250 0 0 {name=l89 lab=ib}
C {lab_pin.sym} 1160 280 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1160 250 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 250 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1280 250 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 1320 280 0 0 {name=l94 lab=bb2}
C {lab_pin.sym} 1320 250 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 370 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 340 0 0 {name=l96 lab=bb2}
C {lab_pin.sym} 1280 370 0 0 {name=l97 lab=b2}
C {lab_pin.sym} 1320 400 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1320 370 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=MP3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 0 {name=l100 lab=refp}
C {lab_pin.sym} 1440 100 0 0 {name=l101 lab=bb3}
C {lab_pin.sym} 1480 130 0 0 {name=l102 lab=t3}
C {lab_pin.sym} 1480 100 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 100 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 70 0 0 {name=l104 lab=refn}
C {lab_pin.sym} 1600 100 0 0 {name=l105 lab=b3}
C {lab_pin.sym} 1640 130 0 0 {name=l106 lab=t3}
C {lab_pin.sym} 1640 100 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 250 0 0 {name=MC3 L=8 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 220 0 0 {name=l108 lab=t3}
C {lab_pin.sym} 1440 250 0 0 {name=l109 lab=ib}
C {lab_pin.sym} 1480 280 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1480 250 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 250 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 220 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1600 250 0 0 {name=l113 lab=b3}
C {lab_pin.sym} 1640 280 0 0 {name=l114 lab=bb3}
C {lab_pin.sym} 1640 250 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 370 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 340 0 0 {name=l116 lab=bb3}
C {lab_pin.sym} 1600 370 0 0 {name=l117 lab=b3}
C {lab_pin.sym} 1640 400 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1640 370 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 100 0 0 {name=MP4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=l120 lab=refp}
C {lab_pin.sym} 1760 100 0 0 {name=l121 lab=bb4}
C {lab_pin.sym} 1800 130 0 0 {name=l122 lab=t4}
C {lab_pin.sym} 1800 100 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1940 100 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 70 0 0 {name=l124 lab=refn}
C {lab_pin.sym} 1920 100 0 0 {name=l125 lab=b4}
C {lab_pin.sym} 1960 130 0 0 {name=l126 lab=t4}
C {lab_pin.sym} 1960 100 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 250 0 0 {name=MC4 L=8 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=l128 lab=t4}
C {lab_pin.sym} 1760 250 0 0 {name=l129 lab=ib}
C {lab_pin.sym} 1800 280 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1800 250 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1940 250 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 220 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 1920 250 0 0 {name=l133 lab=b4}
C {lab_pin.sym} 1960 280 0 0 {name=l134 lab=bb4}
C {lab_pin.sym} 1960 250 0 0 {name=l135 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1940 370 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 340 0 0 {name=l136 lab=bb4}
C {lab_pin.sym} 1920 370 0 0 {name=l137 lab=b4}
C {lab_pin.sym} 1960 400 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1960 370 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MP5 L=0.15 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l140 lab=refp}
C {lab_pin.sym} 2080 100 0 0 {name=l141 lab=bb5}
C {lab_pin.sym} 2120 130 0 0 {name=l142 lab=t5}
C {lab_pin.sym} 2120 100 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 100 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 70 0 0 {name=l144 lab=refn}
C {lab_pin.sym} 2240 100 0 0 {name=l145 lab=b5}
C {lab_pin.sym} 2280 130 0 0 {name=l146 lab=t5}
C {lab_pin.sym} 2280 100 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=MC5 L=8 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=l148 lab=t5}
C {lab_pin.sym} 2080 250 0 0 {name=l149 lab=ib}
C {lab_pin.sym} 2120 280 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 2120 250 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 250 0 0 {name=MIP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 220 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 2240 250 0 0 {name=l153 lab=b5}
C {lab_pin.sym} 2280 280 0 0 {name=l154 lab=bb5}
C {lab_pin.sym} 2280 250 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2260 370 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 340 0 0 {name=l156 lab=bb5}
C {lab_pin.sym} 2240 370 0 0 {name=l157 lab=b5}
C {lab_pin.sym} 2280 400 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2280 370 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2420 100 0 0 {name=MP6 L=0.15 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 70 0 0 {name=l160 lab=refp}
C {lab_pin.sym} 2400 100 0 0 {name=l161 lab=bb6}
C {lab_pin.sym} 2440 130 0 0 {name=l162 lab=t6}
C {lab_pin.sym} 2440 100 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2580 100 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 0 {name=l164 lab=refn}
C {lab_pin.sym} 2560 100 0 0 {name=l165 lab=b6}
C {lab_pin.sym} 2600 130 0 0 {name=l166 lab=t6}
C {lab_pin.sym} 2600 100 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2420 250 0 0 {name=MC6 L=8 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 220 0 0 {name=l168 lab=t6}
C {lab_pin.sym} 2400 250 0 0 {name=l169 lab=ib}
C {lab_pin.sym} 2440 280 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 2440 250 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2580 250 0 0 {name=MIP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 220 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 2560 250 0 0 {name=l173 lab=b6}
C {lab_pin.sym} 2600 280 0 0 {name=l174 lab=bb6}
C {lab_pin.sym} 2600 250 0 0 {name=l175 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2580 370 0 0 {name=MIN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 340 0 0 {name=l176 lab=bb6}
C {lab_pin.sym} 2560 370 0 0 {name=l177 lab=b6}
C {lab_pin.sym} 2600 400 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 2600 370 0 0 {name=l179 lab=vss}
