v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
T {22 Ru in parallel: 49.3 Ohm, heads included} -20 -200 0 0 0.2 0.2 {}
T {22 Ru in parallel: 49.3 Ohm, heads included} 180 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=22}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=vcm}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=R2 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=22}
C {lab_pin.sym} 200 -130 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 200 -70 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=vss}
T {2 top + 5 bottom units: vcm = 5/7 vdd, 1.22 V at ss to 1.35 V at ff} 400 -410 0 0 0.2 0.2 {}
T {the CTLE's tails need it: pair source near 0.5 V at ss (first lane: 1.0 V left 0.22 V)} 400 -385 0 0 0.2 0.2 {}
T {each unit 4.0 kOhm: 64 uA divider} 400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -280 0 0 {name=R3 W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -310 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 400 -250 0 0 {name=l8 lab=d1}
C {lab_pin.sym} 380 -280 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -180 0 0 {name=R4 W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -210 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 400 -150 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 380 -180 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 -280 0 0 {name=R5 W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -310 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 550 -250 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 530 -280 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 -180 0 0 {name=R6 W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -210 0 0 {name=l16 lab=d2}
C {lab_pin.sym} 550 -150 0 0 {name=l17 lab=d3}
C {lab_pin.sym} 530 -180 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 -80 0 0 {name=R7 W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -110 0 0 {name=l19 lab=d3}
C {lab_pin.sym} 550 -50 0 0 {name=l20 lab=d4}
C {lab_pin.sym} 530 -80 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 20 0 0 {name=R8 W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -10 0 0 {name=l22 lab=d4}
C {lab_pin.sym} 550 50 0 0 {name=l23 lab=d5}
C {lab_pin.sym} 530 20 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 120 0 0 {name=R9 W=1.41 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 90 0 0 {name=l25 lab=d5}
C {lab_pin.sym} 550 150 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 530 120 0 0 {name=l27 lab=vss}
T {3 x 1.8 pF: pole 5.2 MHz with 5.7 kOhm} 700 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 750 -130 0 0 {name=l28 lab=vcm}
C {lab_pin.sym} 750 -70 0 0 {name=l29 lab=vss}
