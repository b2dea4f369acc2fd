v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signal pair: 10 fingers of W=1.12 L=0.15, 1.68 um2, about 12 fF per input averaged over the clock} -420 570 0 0 0.2 0.2 {}
T {reference pair: 11 like fingers; at one common mode 1.1 x the signal pair, and 1.25 x against the signal} -420 595 0 0 0.2 0.2 {}
T {as it arrives: the three slicers' own kick through the CTLE's 160 Ohm takes about 12 % of it (benches/slicer.py)} -420 620 0 0 0.2 0.2 {}
T {the DAC's common mode follows the CTLE's, so the ratio rests on the finger count; Vt sigma 3.6 mV a device} -420 645 0 0 0.2 0.2 {}
T {tail W=6: weak enough that the pair integrates at high gm/I before the latch fires} 160 660 0 0 0.2 0.2 {}
T {(a W=12 tail doubles the latch NMOS share of the offset at a 1.6 V input CM)} 160 685 0 0 0.2 0.2 {}
T {cascodes at vdd: pair drains stay near 1.2 V while deciding, less kick} -160 400 0 0 0.2 0.2 {}
T {M41-M43: pair drains precharged and equalised;} 560 520 0 0 0.2 0.2 {}
T {left to the cascodes they kept 3 mV of the last decision} 560 545 0 0 0.2 0.2 {}
T {latch NMOS: regeneration gm} -160 240 0 0 0.2 0.2 {}
T {latch PMOS} -160 40 0 0 0.2 0.2 {}
T {reset switches W=2: every node back within 1 mV by the next edge at ss (W=1 left 12 mV of memory)} -540 -80 0 0 0.2 0.2 {}
T {equalisers: no memory of the last decision} 10 -240 0 0 0.2 0.2 {}
T {Cw1, Cw2: X/Y wire to the output stage, about 1 fF} 660 260 0 0 0.2 0.2 {}
T {inverters skewed high: fire early on the falling side} 880 -400 0 0 0.2 0.2 {}
T {gate NANDs: set/reset only once en is high; W=4 pull-down for a sharp edge into the latch} 1280 -400 0 0 0.2 0.2 {}
T {NAND SR latch: holds q through reset} 880 120 0 0 0.2 0.2 {}
T {q side sized for 10 fF (gray input and wire); qb side keeper size} 880 570 0 0 0.2 0.2 {}
T {enable: clk through two inverters} 1630 120 0 0 0.2 0.2 {}
T {q cannot move before en: hold of the next stage} 1630 420 0 0 0.2 0.2 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -270 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -240 0 0 {name=p3 lab=refp}
C {ipin.sym} -800 -210 0 0 {name=p4 lab=refn}
C {ipin.sym} -800 -180 0 0 {name=p5 lab=clk}
C {opin.sym} -700 -150 0 0 {name=p6 lab=q}
C {opin.sym} -700 -120 0 0 {name=p7 lab=qb}
C {iopin.sym} -800 -150 0 0 {name=p8 lab=vdd}
C {iopin.sym} -800 -120 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=M1 L=0.15 W=11.2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l1 lab=c1}
C {lab_pin.sym} -320 500 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -280 530 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -280 500 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 500 0 0 {name=M3 L=0.15 W=12.32 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 470 0 0 {name=l5 lab=c1}
C {lab_pin.sym} -120 500 0 0 {name=l6 lab=refn}
C {lab_pin.sym} -80 530 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -80 500 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M4 L=0.15 W=12.32 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l9 lab=c2}
C {lab_pin.sym} 180 500 0 0 {name=l10 lab=refp}
C {lab_pin.sym} 220 530 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 500 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M2 L=0.15 W=11.2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l13 lab=c2}
C {lab_pin.sym} 380 500 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 530 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 420 500 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 650 0 0 {name=M0 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 620 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 80 650 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 120 680 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 650 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 350 0 0 {name=M5 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 320 0 0 {name=l21 lab=dp}
C {lab_pin.sym} -220 350 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -180 380 0 0 {name=l23 lab=c1}
C {lab_pin.sym} -180 350 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M6 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=l25 lab=dn}
C {lab_pin.sym} 280 350 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 320 380 0 0 {name=l27 lab=c2}
C {lab_pin.sym} 320 350 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 350 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 320 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -620 350 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -580 380 0 0 {name=l31 lab=c1}
C {lab_pin.sym} -580 350 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 350 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 320 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 680 350 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 720 380 0 0 {name=l35 lab=c2}
C {lab_pin.sym} 720 350 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l37 lab=c1}
C {lab_pin.sym} 780 450 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 820 480 0 0 {name=l39 lab=c2}
C {lab_pin.sym} 820 450 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l41 lab=x}
C {lab_pin.sym} -220 200 0 0 {name=l42 lab=y}
C {lab_pin.sym} -180 230 0 0 {name=l43 lab=dp}
C {lab_pin.sym} -180 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l45 lab=y}
C {lab_pin.sym} 280 200 0 0 {name=l46 lab=x}
C {lab_pin.sym} 320 230 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 320 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l50 lab=y}
C {lab_pin.sym} -180 30 0 0 {name=l51 lab=x}
C {lab_pin.sym} -180 0 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l54 lab=x}
C {lab_pin.sym} 320 30 0 0 {name=l55 lab=y}
C {lab_pin.sym} 320 0 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -450 0 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -470 0 0 0 {name=l58 lab=clk}
C {lab_pin.sym} -430 30 0 0 {name=l59 lab=x}
C {lab_pin.sym} -430 0 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 530 0 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 570 30 0 0 {name=l63 lab=y}
C {lab_pin.sym} 570 0 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -450 200 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -470 200 0 0 {name=l66 lab=clk}
C {lab_pin.sym} -430 230 0 0 {name=l67 lab=dp}
C {lab_pin.sym} -430 200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 200 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 170 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 530 200 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 570 230 0 0 {name=l71 lab=dn}
C {lab_pin.sym} 570 200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 50 -150 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -180 0 0 {name=l73 lab=x}
C {lab_pin.sym} 30 -150 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 70 -120 0 0 {name=l75 lab=y}
C {lab_pin.sym} 70 -150 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 50 300 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 270 0 0 {name=l77 lab=dp}
C {lab_pin.sym} 30 300 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 70 330 0 0 {name=l79 lab=dn}
C {lab_pin.sym} 70 300 0 0 {name=l80 lab=vdd}
C {capa.sym} 700 200 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 170 0 0 {name=l81 lab=x}
C {lab_pin.sym} 700 230 0 0 {name=l82 lab=vss}
C {capa.sym} 780 200 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 170 0 0 {name=l83 lab=y}
C {lab_pin.sym} 780 230 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l86 lab=x}
C {lab_pin.sym} 920 -270 0 0 {name=l87 lab=xb}
C {lab_pin.sym} 920 -300 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=M18 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l89 lab=xb}
C {lab_pin.sym} 880 -150 0 0 {name=l90 lab=x}
C {lab_pin.sym} 920 -120 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 920 -150 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M19 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l94 lab=y}
C {lab_pin.sym} 1120 -270 0 0 {name=l95 lab=yb}
C {lab_pin.sym} 1120 -300 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=M20 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l97 lab=yb}
C {lab_pin.sym} 1080 -150 0 0 {name=l98 lab=y}
C {lab_pin.sym} 1120 -120 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1120 -150 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l102 lab=xb}
C {lab_pin.sym} 1320 -270 0 0 {name=l103 lab=sb}
C {lab_pin.sym} 1320 -300 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -300 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -330 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1430 -300 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1470 -270 0 0 {name=l107 lab=sb}
C {lab_pin.sym} 1470 -300 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l109 lab=sb}
C {lab_pin.sym} 1280 -150 0 0 {name=l110 lab=xb}
C {lab_pin.sym} 1320 -120 0 0 {name=l111 lab=gs}
C {lab_pin.sym} 1320 -150 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l113 lab=gs}
C {lab_pin.sym} 1280 0 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1320 30 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -300 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -330 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1630 -300 0 0 {name=l118 lab=yb}
C {lab_pin.sym} 1670 -270 0 0 {name=l119 lab=rb}
C {lab_pin.sym} 1670 -300 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l122 lab=en}
C {lab_pin.sym} 1820 -270 0 0 {name=l123 lab=rb}
C {lab_pin.sym} 1820 -300 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -150 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -180 0 0 {name=l125 lab=rb}
C {lab_pin.sym} 1630 -150 0 0 {name=l126 lab=yb}
C {lab_pin.sym} 1670 -120 0 0 {name=l127 lab=gr}
C {lab_pin.sym} 1670 -150 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 0 {name=l129 lab=gr}
C {lab_pin.sym} 1630 0 0 0 {name=l130 lab=en}
C {lab_pin.sym} 1670 30 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1670 0 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M29 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l134 lab=sb}
C {lab_pin.sym} 920 230 0 0 {name=l135 lab=q}
C {lab_pin.sym} 920 200 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1050 200 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1030 200 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 1070 230 0 0 {name=l139 lab=q}
C {lab_pin.sym} 1070 200 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=M31 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l141 lab=q}
C {lab_pin.sym} 880 350 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 920 380 0 0 {name=l143 lab=na}
C {lab_pin.sym} 920 350 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M32 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l145 lab=na}
C {lab_pin.sym} 880 500 0 0 {name=l146 lab=sb}
C {lab_pin.sym} 920 530 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M33 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l150 lab=rb}
C {lab_pin.sym} 1320 230 0 0 {name=l151 lab=qb}
C {lab_pin.sym} 1320 200 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1450 200 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 170 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1430 200 0 0 {name=l154 lab=q}
C {lab_pin.sym} 1470 230 0 0 {name=l155 lab=qb}
C {lab_pin.sym} 1470 200 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=M35 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 320 0 0 {name=l157 lab=qb}
C {lab_pin.sym} 1280 350 0 0 {name=l158 lab=q}
C {lab_pin.sym} 1320 380 0 0 {name=l159 lab=nb}
C {lab_pin.sym} 1320 350 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M36 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l161 lab=nb}
C {lab_pin.sym} 1280 500 0 0 {name=l162 lab=rb}
C {lab_pin.sym} 1320 530 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1320 500 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 200 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 170 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1630 200 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 1670 230 0 0 {name=l167 lab=e1}
C {lab_pin.sym} 1670 200 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 350 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 320 0 0 {name=l169 lab=e1}
C {lab_pin.sym} 1630 350 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 1670 380 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1670 350 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 200 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 170 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1830 200 0 0 {name=l174 lab=e1}
C {lab_pin.sym} 1870 230 0 0 {name=l175 lab=en}
C {lab_pin.sym} 1870 200 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1850 350 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 320 0 0 {name=l177 lab=en}
C {lab_pin.sym} 1830 350 0 0 {name=l178 lab=e1}
C {lab_pin.sym} 1870 380 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1870 350 0 0 {name=l180 lab=vss}
