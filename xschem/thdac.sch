v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refp - refn = (code - 63.5) 4 mV; a high bit steers its units' current out of refn} -700 -900 0 0 0.3 0.3 {}
T {step = 4 Iu RL = 4 (RL/Rx)(1/27) V_BG: like resistors, so flat over temperature} -700 -870 0 0 0.3 0.3 {}
T {common mode: vdd - RL (66 + 127) Iu = vdd - 0.19 V, the CTLE output common mode} -700 -840 0 0 0.3 0.3 {}
T {RL: 2.5 Ru from vdd, ratio to Rx sets the step} -400 -620 0 0 0.2 0.2 {}
T {CDP, CDN 2 x 30x30 um MIM, 3.7 pF a side: the slicer kicks each reference node 5 mV a side, 0.9 mV differential at its peak} -560 -205 0 0 0.2 0.2 {}
T {(bench slicer, tt): 1.2 to 1.4 mV at the input through the 1.25 reference gain (ss 1.0 to 1.2, ff 1.4 to 1.6), about a tenth of the 12 mV budget} -560 -190 0 0 0.2 0.2 {}
T {with the 2.7 kOhm of RL the time constant is 10 ns at tt, 13 ns at ss: 38 or more in the training's 512 ns a code} -560 -175 0 0 0.2 0.2 {}
T {Cw1, Cw2: route to the slicer, 50 um, 5 fF} -700 -140 0 0 0.2 0.2 {}
T {27 units: 10 uA in} 40 360 0 0 0.2 0.2 {}
T {Units W=0.5 L=8: Vov 0.2 V for matching, low lambda; 0.37 uA each} 40 385 0 0 0.2 0.2 {}
T {2 units} 360 210 0 0 0.2 0.2 {}
T {4 units} 680 210 0 0 0.2 0.2 {}
T {8 units} 1000 210 0 0 0.2 0.2 {}
T {16 units} 1320 210 0 0 0.2 0.2 {}
T {32 units} 1640 210 0 0 0.2 0.2 {}
T {64 units} 1960 210 0 0 0.2 0.2 {}
T {128 units} 2280 210 0 0 0.2 0.2 {}
T {Switches: one W=0.5 per LSB pair of units, equal density} 300 -80 0 0 0.2 0.2 {}
T {Inverters: minimum size, static} 300 360 0 0 0.2 0.2 {}
T {COMMON MODE: each side also sinks 66 units, so RL (127 + 66) Iu = 0.19 V below vdd, the CTLE's RD I_tail:} 300 480 0 0 0.25 0.25 {}
T {both are V_BG times a ratio of Ru units, so the DAC's common mode follows the CTLE's output over corners and temperature} 300 505 0 0 0.25 0.25 {}
T {66 units a side: 24.4 uA; the steering's own 127 units give the other 0.126 V} 380 700 0 0 0.2 0.2 {}
C {ipin.sym} -700 -790 0 0 {name=p1 lab=b6}
C {ipin.sym} -700 -760 0 0 {name=p2 lab=b5}
C {ipin.sym} -700 -730 0 0 {name=p3 lab=b4}
C {ipin.sym} -700 -700 0 0 {name=p4 lab=b3}
C {ipin.sym} -700 -670 0 0 {name=p5 lab=b2}
C {ipin.sym} -700 -640 0 0 {name=p6 lab=b1}
C {ipin.sym} -700 -610 0 0 {name=p7 lab=b0}
C {opin.sym} -600 -580 0 0 {name=p8 lab=refp}
C {opin.sym} -600 -550 0 0 {name=p9 lab=refn}
C {ipin.sym} -700 -580 0 0 {name=p10 lab=ib}
C {iopin.sym} -700 -550 0 0 {name=p11 lab=vdd}
C {iopin.sym} -700 -520 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -560 0 0 {name=RP1 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -590 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -400 -530 0 0 {name=l2 lab=rp1}
C {lab_pin.sym} -420 -560 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -460 0 0 {name=RP2 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -490 0 0 {name=l4 lab=rp1}
C {lab_pin.sym} -400 -430 0 0 {name=l5 lab=rp2}
C {lab_pin.sym} -420 -460 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -360 0 0 {name=RP3 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} -400 -390 0 0 {name=l7 lab=rp2}
C {lab_pin.sym} -400 -330 0 0 {name=l8 lab=refp}
C {lab_pin.sym} -420 -360 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -560 0 0 {name=RN1 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -590 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -200 -530 0 0 {name=l11 lab=rn1}
C {lab_pin.sym} -220 -560 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -460 0 0 {name=RN2 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -490 0 0 {name=l13 lab=rn1}
C {lab_pin.sym} -200 -430 0 0 {name=l14 lab=rn2}
C {lab_pin.sym} -220 -460 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -360 0 0 {name=RN3 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} -200 -390 0 0 {name=l16 lab=rn2}
C {lab_pin.sym} -200 -330 0 0 {name=l17 lab=refn}
C {lab_pin.sym} -220 -360 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -240 0 0 {name=CDP model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} -500 -270 0 0 {name=l19 lab=refp}
C {lab_pin.sym} -500 -210 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -240 0 0 {name=CDN model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} -100 -270 0 0 {name=l21 lab=refn}
C {lab_pin.sym} -100 -210 0 0 {name=l22 lab=vss}
C {capa.sym} -600 -240 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 -270 0 0 {name=l23 lab=refp}
C {lab_pin.sym} -600 -210 0 0 {name=l24 lab=vss}
C {capa.sym} 0 -240 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 -270 0 0 {name=l25 lab=refn}
C {lab_pin.sym} 0 -210 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M0 L=8 W=0.5 nf=1 mult=27 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 80 300 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 120 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MP0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l31 lab=refp}
C {lab_pin.sym} 280 0 0 0 {name=l32 lab=bb0}
C {lab_pin.sym} 320 30 0 0 {name=l33 lab=t0}
C {lab_pin.sym} 320 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l35 lab=refn}
C {lab_pin.sym} 430 0 0 0 {name=l36 lab=b0}
C {lab_pin.sym} 470 30 0 0 {name=l37 lab=t0}
C {lab_pin.sym} 470 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 375 150 0 0 {name=MC0 L=8 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 395 120 0 0 {name=l39 lab=t0}
C {lab_pin.sym} 355 150 0 0 {name=l40 lab=ib}
C {lab_pin.sym} 395 180 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 395 150 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l44 lab=b0}
C {lab_pin.sym} 320 330 0 0 {name=l45 lab=bb0}
C {lab_pin.sym} 320 300 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l47 lab=bb0}
C {lab_pin.sym} 430 300 0 0 {name=l48 lab=b0}
C {lab_pin.sym} 470 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 470 300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MP1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l51 lab=refp}
C {lab_pin.sym} 600 0 0 0 {name=l52 lab=bb1}
C {lab_pin.sym} 640 30 0 0 {name=l53 lab=t1}
C {lab_pin.sym} 640 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 770 0 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 790 -30 0 0 {name=l55 lab=refn}
C {lab_pin.sym} 750 0 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 790 30 0 0 {name=l57 lab=t1}
C {lab_pin.sym} 790 0 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 695 150 0 0 {name=MC1 L=8 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 715 120 0 0 {name=l59 lab=t1}
C {lab_pin.sym} 675 150 0 0 {name=l60 lab=ib}
C {lab_pin.sym} 715 180 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 715 150 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 300 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 600 300 0 0 {name=l64 lab=b1}
C {lab_pin.sym} 640 330 0 0 {name=l65 lab=bb1}
C {lab_pin.sym} 640 300 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 770 300 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 790 270 0 0 {name=l67 lab=bb1}
C {lab_pin.sym} 750 300 0 0 {name=l68 lab=b1}
C {lab_pin.sym} 790 330 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 790 300 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MP2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l71 lab=refp}
C {lab_pin.sym} 920 0 0 0 {name=l72 lab=bb2}
C {lab_pin.sym} 960 30 0 0 {name=l73 lab=t2}
C {lab_pin.sym} 960 0 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1090 0 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1110 -30 0 0 {name=l75 lab=refn}
C {lab_pin.sym} 1070 0 0 0 {name=l76 lab=b2}
C {lab_pin.sym} 1110 30 0 0 {name=l77 lab=t2}
C {lab_pin.sym} 1110 0 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1015 150 0 0 {name=MC2 L=8 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1035 120 0 0 {name=l79 lab=t2}
C {lab_pin.sym} 995 150 0 0 {name=l80 lab=ib}
C {lab_pin.sym} 1035 180 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1035 150 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 300 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 270 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l84 lab=b2}
C {lab_pin.sym} 960 330 0 0 {name=l85 lab=bb2}
C {lab_pin.sym} 960 300 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1090 300 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1110 270 0 0 {name=l87 lab=bb2}
C {lab_pin.sym} 1070 300 0 0 {name=l88 lab=b2}
C {lab_pin.sym} 1110 330 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1110 300 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MP3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l91 lab=refp}
C {lab_pin.sym} 1240 0 0 0 {name=l92 lab=bb3}
C {lab_pin.sym} 1280 30 0 0 {name=l93 lab=t3}
C {lab_pin.sym} 1280 0 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1410 0 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -30 0 0 {name=l95 lab=refn}
C {lab_pin.sym} 1390 0 0 0 {name=l96 lab=b3}
C {lab_pin.sym} 1430 30 0 0 {name=l97 lab=t3}
C {lab_pin.sym} 1430 0 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1335 150 0 0 {name=MC3 L=8 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1355 120 0 0 {name=l99 lab=t3}
C {lab_pin.sym} 1315 150 0 0 {name=l100 lab=ib}
C {lab_pin.sym} 1355 180 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1355 150 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1240 300 0 0 {name=l104 lab=b3}
C {lab_pin.sym} 1280 330 0 0 {name=l105 lab=bb3}
C {lab_pin.sym} 1280 300 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1410 300 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 270 0 0 {name=l107 lab=bb3}
C {lab_pin.sym} 1390 300 0 0 {name=l108 lab=b3}
C {lab_pin.sym} 1430 330 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1430 300 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=MP4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l111 lab=refp}
C {lab_pin.sym} 1560 0 0 0 {name=l112 lab=bb4}
C {lab_pin.sym} 1600 30 0 0 {name=l113 lab=t4}
C {lab_pin.sym} 1600 0 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1730 0 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1750 -30 0 0 {name=l115 lab=refn}
C {lab_pin.sym} 1710 0 0 0 {name=l116 lab=b4}
C {lab_pin.sym} 1750 30 0 0 {name=l117 lab=t4}
C {lab_pin.sym} 1750 0 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1655 150 0 0 {name=MC4 L=8 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1675 120 0 0 {name=l119 lab=t4}
C {lab_pin.sym} 1635 150 0 0 {name=l120 lab=ib}
C {lab_pin.sym} 1675 180 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1675 150 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 300 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1560 300 0 0 {name=l124 lab=b4}
C {lab_pin.sym} 1600 330 0 0 {name=l125 lab=bb4}
C {lab_pin.sym} 1600 300 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1730 300 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1750 270 0 0 {name=l127 lab=bb4}
C {lab_pin.sym} 1710 300 0 0 {name=l128 lab=b4}
C {lab_pin.sym} 1750 330 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1750 300 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MP5 L=0.15 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l131 lab=refp}
C {lab_pin.sym} 1880 0 0 0 {name=l132 lab=bb5}
C {lab_pin.sym} 1920 30 0 0 {name=l133 lab=t5}
C {lab_pin.sym} 1920 0 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2050 0 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -30 0 0 {name=l135 lab=refn}
C {lab_pin.sym} 2030 0 0 0 {name=l136 lab=b5}
C {lab_pin.sym} 2070 30 0 0 {name=l137 lab=t5}
C {lab_pin.sym} 2070 0 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1975 150 0 0 {name=MC5 L=8 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1995 120 0 0 {name=l139 lab=t5}
C {lab_pin.sym} 1955 150 0 0 {name=l140 lab=ib}
C {lab_pin.sym} 1995 180 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1995 150 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=MIP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1880 300 0 0 {name=l144 lab=b5}
C {lab_pin.sym} 1920 330 0 0 {name=l145 lab=bb5}
C {lab_pin.sym} 1920 300 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2050 300 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 270 0 0 {name=l147 lab=bb5}
C {lab_pin.sym} 2030 300 0 0 {name=l148 lab=b5}
C {lab_pin.sym} 2070 330 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 2070 300 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 0 0 0 {name=MP6 L=0.15 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 0 {name=l151 lab=refp}
C {lab_pin.sym} 2200 0 0 0 {name=l152 lab=bb6}
C {lab_pin.sym} 2240 30 0 0 {name=l153 lab=t6}
C {lab_pin.sym} 2240 0 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2370 0 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2390 -30 0 0 {name=l155 lab=refn}
C {lab_pin.sym} 2350 0 0 0 {name=l156 lab=b6}
C {lab_pin.sym} 2390 30 0 0 {name=l157 lab=t6}
C {lab_pin.sym} 2390 0 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2295 150 0 0 {name=MC6 L=8 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2315 120 0 0 {name=l159 lab=t6}
C {lab_pin.sym} 2275 150 0 0 {name=l160 lab=ib}
C {lab_pin.sym} 2315 180 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 2315 150 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 300 0 0 {name=MIP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 270 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2200 300 0 0 {name=l164 lab=b6}
C {lab_pin.sym} 2240 330 0 0 {name=l165 lab=bb6}
C {lab_pin.sym} 2240 300 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2370 300 0 0 {name=MIN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2390 270 0 0 {name=l167 lab=bb6}
C {lab_pin.sym} 2350 300 0 0 {name=l168 lab=b6}
C {lab_pin.sym} 2390 330 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 2390 300 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MKP L=8 W=0.5 nf=1 mult=66 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l171 lab=refp}
C {lab_pin.sym} 380 640 0 0 {name=l172 lab=ib}
C {lab_pin.sym} 420 670 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MKN L=8 W=0.5 nf=1 mult=66 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l175 lab=refn}
C {lab_pin.sym} 680 640 0 0 {name=l176 lab=ib}
C {lab_pin.sym} 720 670 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 720 640 0 0 {name=l178 lab=vss}
