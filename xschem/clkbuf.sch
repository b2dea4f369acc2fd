v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp/Wn = 3: equal delays, duty held} 20 -150 0 0 0.2 0.2 {}
T {~45 fF gate: 2 ps on 50 Ohm} 20 -120 0 0 0.2 0.2 {}
T {fanout 3.4 into 110 fF (3 slicers at 27 fF, flops): 53 ps rise at ss} 220 -150 0 0 0.2 0.2 {}
T {wire to 3 slicers and flops, ~20 fF} 380 -20 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=ckin}
C {opin.sym} -100 -200 0 0 {name=p2 lab=ckout}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M2 L=0.15 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M1 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l1 lab=ckin}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=ckin}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 20 40 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 70 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M4 L=0.15 W=72 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M3 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 180 40 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -10 0 0 {name=l13 lab=ckout}
C {lab_pin.sym} 220 10 0 0 {name=l14 lab=ckout}
C {lab_pin.sym} 220 40 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 70 0 0 {name=l16 lab=vss}
C {capa.sym} 350 40 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 350 10 0 0 {name=l17 lab=ckout}
C {lab_pin.sym} 350 70 0 0 {name=l18 lab=vss}
