v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {t1 buffer: 10 fF pin, 1 kOhm driver} 20 -150 0 0 0.2 0.2 {}
T {fanout 2 into 28 fF} 220 -150 0 0 0.2 0.2 {}
T {local inverters, fanout 1.5} 420 -150 0 0 0.2 0.2 {}
T {pull-up stack: late t0b, t2b at the output} 260 300 0 0 0.2 0.2 {}
T {pull-down stacks: 2 x Wn of the inverter} 260 650 0 0 0.2 0.2 {}
T {wire to 2 flops, ~10 fF} 820 20 0 0 0.2 0.2 {}
T {wire to 2 flops, ~10 fF} 420 430 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=t0}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=t1}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=t2}
C {opin.sym} -200 -200 0 0 {name=p4 lab=msb}
C {opin.sym} -200 -170 0 0 {name=p5 lab=lsb}
C {iopin.sym} -300 -110 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l1 lab=t1}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=t1}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l5 lab=t1b}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=t1b}
C {lab_pin.sym} 20 40 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M4 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l9 lab=t1b}
C {lab_pin.sym} 180 40 0 0 {name=l10 lab=t1b}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -10 0 0 {name=l13 lab=msb}
C {lab_pin.sym} 220 10 0 0 {name=l14 lab=msb}
C {lab_pin.sym} 220 40 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 70 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M6 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=l17 lab=t0}
C {lab_pin.sym} 380 40 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -40 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 420 -10 0 0 {name=l21 lab=t0b}
C {lab_pin.sym} 420 10 0 0 {name=l22 lab=t0b}
C {lab_pin.sym} 420 40 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 70 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=M8 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -40 0 0 {name=l25 lab=t2}
C {lab_pin.sym} 580 40 0 0 {name=l26 lab=t2}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -40 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 620 -10 0 0 {name=l29 lab=t2b}
C {lab_pin.sym} 620 10 0 0 {name=l30 lab=t2b}
C {lab_pin.sym} 620 40 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 70 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M9 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=t0}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=y}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M10 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=t2}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=y}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M11 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l41 lab=y}
C {lab_pin.sym} -20 450 0 0 {name=l42 lab=t0b}
C {lab_pin.sym} 20 480 0 0 {name=l43 lab=lsb}
C {lab_pin.sym} 20 450 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=M12 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l45 lab=y}
C {lab_pin.sym} 180 450 0 0 {name=l46 lab=t2b}
C {lab_pin.sym} 220 480 0 0 {name=l47 lab=lsb}
C {lab_pin.sym} 220 450 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=lsb}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=t2}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=x1}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M14 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l53 lab=x1}
C {lab_pin.sym} -20 750 0 0 {name=l54 lab=t0}
C {lab_pin.sym} 20 780 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M15 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l57 lab=lsb}
C {lab_pin.sym} 180 600 0 0 {name=l58 lab=t0b}
C {lab_pin.sym} 220 630 0 0 {name=l59 lab=x2}
C {lab_pin.sym} 220 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=M16 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 180 750 0 0 {name=l62 lab=t2b}
C {lab_pin.sym} 220 780 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 750 0 0 {name=l64 lab=vss}
C {capa.sym} 800 40 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 10 0 0 {name=l65 lab=msb}
C {lab_pin.sym} 800 70 0 0 {name=l66 lab=vss}
C {capa.sym} 400 450 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 420 0 0 {name=l67 lab=lsb}
C {lab_pin.sym} 400 480 0 0 {name=l68 lab=vss}
