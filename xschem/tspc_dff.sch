v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage 1: n1 = !d while clk low} -60 -200 0 0 0.25 0.25 {}
T {stage 2: n2 precharged, evaluates on clk high} 140 -240 0 0 0.25 0.25 {}
T {stage 3: s3 = !d after clk rise, held while clk low} 340 -200 0 0 0.25 0.25 {}
T {W=1: series pair, fast setup} 40 -110 0 0 0.2 0.2 {}
T {W=1: clocked, series with M1} 40 -10 0 0 0.2 0.2 {}
T {W=0.5: pulls n1, low d load} 40 90 0 0 0.2 0.2 {}
T {W=0.7: precharge only} 240 -110 0 0 0.2 0.2 {}
T {W=1: stacked evaluate} 240 -10 0 0 0.2 0.2 {}
T {W=1: stacked evaluate} 240 90 0 0 0.2 0.2 {}
T {W=1: drives s3 high} 440 -110 0 0 0.2 0.2 {}
T {W=1: stacked pull-down} 440 -10 0 0 0.2 0.2 {}
T {W=1: stacked pull-down} 440 90 0 0 0.2 0.2 {}
T {W=1.5/0.75: drives next flop and wire} 640 -50 0 0 0.2 0.2 {}
T {Cw1: 2 fF, output wire to a neighbour flop} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M4 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=M11 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 700 40 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 220 -130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 220 -70 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 220 -100 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 220 70 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 220 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 420 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 420 -70 0 0 {name=l27 lab=s3}
C {lab_pin.sym} 420 -100 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=s3}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 420 30 0 0 {name=l31 lab=a3}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 420 70 0 0 {name=l33 lab=a3}
C {lab_pin.sym} 380 100 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 420 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 620 -70 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 -40 0 0 {name=l38 lab=s3}
C {lab_pin.sym} 620 -10 0 0 {name=l39 lab=q}
C {lab_pin.sym} 620 -40 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 620 10 0 0 {name=l41 lab=q}
C {lab_pin.sym} 580 40 0 0 {name=l42 lab=s3}
C {lab_pin.sym} 620 70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 40 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 700 10 0 0 {name=l45 lab=q}
C {lab_pin.sym} 700 70 0 0 {name=l46 lab=vss}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=clk}
C {opin.sym} -100 -300 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -210 0 0 {name=p5 lab=vss}
