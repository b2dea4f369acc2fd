v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica RC after Roo et al. (ISSCC 2001, 19.7): Ic charges C1 for one chg period (8 ns); kIc = 15/7 Ic flows through R1 = 2 Ru at all times.
cmp = 1 when Vc = Ic*T/C1 > Vr = kIc*R1 (C1 too small); balance R1*C1 = T/k. Vr = 0.43 V at tt, 0.41 to 0.44 V over corners and temperature (Ic, kIc from ib = V_BG/R_x).
CTLE zero = 1/(pi Rs Cside) with R1 = a Rs, C1 = Cside/b: k a/b = pi 300 MHz T = 7.54 for a grounded bank on each side; here 15/7 * 7/2 = 7.5.
Comparator: Vc and Vr are sampled on CA, CB with their inputs reset to vss, so the PMOS StrongARM sees about 0.8*(Vc - Vr) near 0 V at any Vr and temperature.
rs = rst or chg: inputs a, b at vss, both plates on vr. After chg falls: plate A moves to vc. cmpclk high: plates float, then the StrongARM decides; NOR latch holds cmp.} -400 -700 0 0 0.25 0.25 {}
T {Fixed load on C1 against the CTLE's source node, term by term (tt; replica balance at code 15.5, C1 = 1.72 pF; CTLE at code 15, b = 2):
CTLE source node, per side                           replica C1
pair source junction             27 fF                reset switch MRS drain               1.7 fF
cascode drain and Cgd            32 fF                Ic steering drain (MC1, MSC, MSD)   10 fF
Rs poly 3 fF, wire Cw3           23 fF                plate switch MS2 0.4 fF, wire Cw1    8.4 fF
fixed total                      82 fF  (41 fF / b)   fixed total                          20 fF, CT supplies the other 21 fF
off bank switches      0.7 fF per off Cm              off bank switches at half width: the same share, this term tracks
bank switch Ron adds Ron*Cbit to the zero's time constant (about 4 % of C1 at tt): a current-charged C1 never sees it, CT's other 64 fF stands for it
CA and M1 take charge only in proportion to Vc - Vr: none at balance} -400 3300 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=r4}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=r3}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=r2}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=r1}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=r0}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=rst}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=chg}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=cmpclk}
C {opin.sym} -300 -60 0 0 {name=p9 lab=cmp}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=ib}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p12 lab=vss}
T {13 units of 1/1: 1.5 uA each} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=1 nf=1 mult=13 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {9 units: 13.8 uA} 330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 L=1 W=1 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {unit 4/1 diode} 630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=pg}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {Ic: 7 units, 97 uA} 930 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1 L=1 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 920 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {kIc: 15 units, k = 15/7: k*a/b = 7.5 with a = R1/Rs = 7, b = 2} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 L=1 W=60 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {Cascode, gate at vss: keeps the ic swing off pg; small drain on C1} 930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MC1 L=0.15 W=14 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l22 lab=s1}
C {lab_pin.sym} 920 280 0 0 {name=l23 lab=ic}
C {lab_pin.sym} 920 250 0 0 {name=l24 lab=vdd}
T {same density as MC1} 1230 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MC2 L=0.15 W=30 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1220 220 0 0 {name=l26 lab=s2}
C {lab_pin.sym} 1220 280 0 0 {name=l27 lab=vr}
C {lab_pin.sym} 1220 250 0 0 {name=l28 lab=vdd}
T {R1 = 2 Ru in series: 2.17 kOhm, 7 Rs (Rs = 2 Ru/7)} 1530 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1A
W=1.41
L=3.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l29 lab=vr}
C {lab_pin.sym} 1500 30 0 0 {name=l30 lab=rm}
C {lab_pin.sym} 1480 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=R1B
W=1.41
L=3.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 220 0 0 {name=l32 lab=rm}
C {lab_pin.sym} 1500 280 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1480 250 0 0 {name=l34 lab=vss}
T {steers Ic into C1 while chg} 30 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MSC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l35 lab=chg}
C {lab_pin.sym} 20 470 0 0 {name=l36 lab=ic}
C {lab_pin.sym} 20 530 0 0 {name=l37 lab=vc}
C {lab_pin.sym} 20 500 0 0 {name=l38 lab=vss}
T {dummy: Ic to vss outside chg} 330 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MSD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l39 lab=chgb}
C {lab_pin.sym} 320 470 0 0 {name=l40 lab=ic}
C {lab_pin.sym} 320 530 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l42 lab=vss}
T {empties 3 pF within rst} 630 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MRS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l43 lab=rst}
C {lab_pin.sym} 620 470 0 0 {name=l44 lab=vc}
C {lab_pin.sym} 620 530 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l46 lab=vss}
T {12 Cm fixed: half the CTLE's 25 less its half step; Cm = MIM W=L=5.21, the CTLE's unit} 930 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=C0 model=cap_mim_m3_1 W=5.21 L=5.21 MF=12 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l47 lab=vc}
C {lab_pin.sym} 900 530 0 0 {name=l48 lab=vss}
T {r0: 1 Cm} 1130 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=C1 model=cap_mim_m3_1 W=5.21 L=5.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l49 lab=vc}
C {lab_pin.sym} 1100 530 0 0 {name=l50 lab=cb0}
T {r1: 2 Cm} 1330 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=C2 model=cap_mim_m3_1 W=5.21 L=5.21 MF=2 spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l51 lab=vc}
C {lab_pin.sym} 1300 530 0 0 {name=l52 lab=cb1}
T {r2: 4 Cm} 1530 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=C3 model=cap_mim_m3_1 W=5.21 L=5.21 MF=4 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l53 lab=vc}
C {lab_pin.sym} 1500 530 0 0 {name=l54 lab=cb2}
T {r3: 8 Cm} 1730 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 500 0 0 {name=C4 model=cap_mim_m3_1 W=5.21 L=5.21 MF=8 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l55 lab=vc}
C {lab_pin.sym} 1700 530 0 0 {name=l56 lab=cb3}
T {r4: 16 Cm} 1930 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 500 0 0 {name=C5 model=cap_mim_m3_1 W=5.21 L=5.21 MF=16 spiceprefix=X}
C {lab_pin.sym} 1900 470 0 0 {name=l57 lab=vc}
C {lab_pin.sym} 1900 530 0 0 {name=l58 lab=cb4}
T {Bank switches: 1 um per Cm in 2 um fingers, as the CTLE's (half its width per bit)} 1060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 750 0 0 {name=MB0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l59 lab=r0}
C {lab_pin.sym} 1100 720 0 0 {name=l60 lab=cb0}
C {lab_pin.sym} 1100 780 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1100 750 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 750 0 0 {name=MB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l63 lab=r1}
C {lab_pin.sym} 1300 720 0 0 {name=l64 lab=cb1}
C {lab_pin.sym} 1300 780 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1300 750 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 750 0 0 {name=MB2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l67 lab=r2}
C {lab_pin.sym} 1500 720 0 0 {name=l68 lab=cb2}
C {lab_pin.sym} 1500 780 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1500 750 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 750 0 0 {name=MB3 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l71 lab=r3}
C {lab_pin.sym} 1700 720 0 0 {name=l72 lab=cb3}
C {lab_pin.sym} 1700 780 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1700 750 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 750 0 0 {name=MB4 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 750 0 0 {name=l75 lab=r4}
C {lab_pin.sym} 1900 720 0 0 {name=l76 lab=cb4}
C {lab_pin.sym} 1900 780 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1900 750 0 0 {name=l78 lab=vss}
T {Cw1: vc strap over the 56-Cm array (about 60 x 50 um) and route to switches and comparator, 100 um of met4 at 0.08 fF/um} 2130 430 0 0 0.2 0.2 {}
T {CT: fixed-load trim, MIM W=L=6.35 (85 fF). It stands for what the CTLE's source nodes carry and C1 does not:
their junctions and wire (82 fF a side, 41 fF at b = 2, of which C1's own devices give 20 fF)
and their bank switches' on-resistance (about 64 fF here). Set so that the replica balances half a step above the CTLE's
300 MHz code at tt (15.63 against 15.03 + 0.5), with the Ron term's residue centred: -2.1 to +2.1 % over corners and crossings} 2250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 500 0 0 {name=CT model=cap_mim_m3_1 W=6.35 L=6.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 470 0 0 {name=l300 lab=vc}
C {lab_pin.sym} 2300 530 0 0 {name=l301 lab=vss}
C {capa.sym} 2100 500 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 470 0 0 {name=l79 lab=vc}
C {lab_pin.sym} 2100 530 0 0 {name=l80 lab=vss}
T {8 Cm each (W=L=5, 424 fF): the input gets about 0.8 of Vc - Vr against the 16 um2 pair's gate} 30 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CA model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l81 lab=a}
C {lab_pin.sym} 0 1030 0 0 {name=l82 lab=pa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CB model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l83 lab=b}
C {lab_pin.sym} 200 1030 0 0 {name=l84 lab=pb}
T {W=2: plate A settles to vr within rst + chg at ss} 430 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l85 lab=rs}
C {lab_pin.sym} 420 970 0 0 {name=l86 lab=pa}
C {lab_pin.sym} 420 1030 0 0 {name=l87 lab=vr}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=vss}
T {plate A to vc after chg; minimum: 0.4 fF on C1} 730 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MS2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1000 0 0 {name=l89 lab=g2}
C {lab_pin.sym} 720 970 0 0 {name=l90 lab=pa}
C {lab_pin.sym} 720 1030 0 0 {name=l91 lab=vc}
C {lab_pin.sym} 720 1000 0 0 {name=l92 lab=vss}
T {matches MS1} 1030 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l93 lab=rs}
C {lab_pin.sym} 1020 970 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 1020 1030 0 0 {name=l95 lab=vr}
C {lab_pin.sym} 1020 1000 0 0 {name=l96 lab=vss}
T {matches MS2's injection} 1330 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l97 lab=g2}
C {lab_pin.sym} 1320 970 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 1320 1030 0 0 {name=l99 lab=vr}
C {lab_pin.sym} 1320 1000 0 0 {name=l100 lab=vss}
T {input a, b to vss in reset; W=2 for settling} 1630 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MZA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l101 lab=rs}
C {lab_pin.sym} 1620 970 0 0 {name=l102 lab=a}
C {lab_pin.sym} 1620 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1000 0 0 {name=MZB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 1000 0 0 {name=l105 lab=rs}
C {lab_pin.sym} 1920 970 0 0 {name=l106 lab=b}
C {lab_pin.sym} 1920 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1920 1000 0 0 {name=l108 lab=vss}
T {chgb: fast, MSD off early} 30 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=P1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l109 lab=chg}
C {lab_pin.sym} 20 1270 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 20 1330 0 0 {name=l111 lab=chgb}
C {lab_pin.sym} 20 1300 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=N1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l113 lab=chg}
C {lab_pin.sym} 20 1570 0 0 {name=l114 lab=chgb}
C {lab_pin.sym} 20 1630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l116 lab=vss}
T {rsb = NOR(rst, chg)} 330 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=P2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l117 lab=rst}
C {lab_pin.sym} 320 1270 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 320 1330 0 0 {name=l119 lab=n1}
C {lab_pin.sym} 320 1300 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1450 0 0 {name=P3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1450 0 0 {name=l121 lab=chg}
C {lab_pin.sym} 320 1420 0 0 {name=l122 lab=n1}
C {lab_pin.sym} 320 1480 0 0 {name=l123 lab=rsb}
C {lab_pin.sym} 320 1450 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=N2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1600 0 0 {name=l125 lab=rst}
C {lab_pin.sym} 320 1570 0 0 {name=l126 lab=rsb}
C {lab_pin.sym} 320 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1600 0 0 {name=N3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 1600 0 0 {name=l129 lab=chg}
C {lab_pin.sym} 470 1570 0 0 {name=l130 lab=rsb}
C {lab_pin.sym} 470 1630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 470 1600 0 0 {name=l132 lab=vss}
T {rs drives six switch gates} 630 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=P4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l133 lab=rsb}
C {lab_pin.sym} 620 1270 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 620 1330 0 0 {name=l135 lab=rs}
C {lab_pin.sym} 620 1300 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=N4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l137 lab=rsb}
C {lab_pin.sym} 620 1570 0 0 {name=l138 lab=rs}
C {lab_pin.sym} 620 1630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l140 lab=vss}
T {L=0.5 delay: reset opens before plate A moves} 830 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=P5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1300 0 0 {name=l141 lab=rs}
C {lab_pin.sym} 820 1270 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 820 1330 0 0 {name=l143 lab=rd1}
C {lab_pin.sym} 820 1300 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=N5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l145 lab=rs}
C {lab_pin.sym} 820 1570 0 0 {name=l146 lab=rd1}
C {lab_pin.sym} 820 1630 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=P6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1300 0 0 {name=l149 lab=rd1}
C {lab_pin.sym} 1020 1270 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1020 1330 0 0 {name=l151 lab=rd}
C {lab_pin.sym} 1020 1300 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=N6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1600 0 0 {name=l153 lab=rd1}
C {lab_pin.sym} 1020 1570 0 0 {name=l154 lab=rd}
C {lab_pin.sym} 1020 1630 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l156 lab=vss}
T {g2 = NOR(rd, cmpclk): plates float from cmpclk} 1230 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=P7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l157 lab=rd}
C {lab_pin.sym} 1220 1270 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1220 1330 0 0 {name=l159 lab=n2}
C {lab_pin.sym} 1220 1300 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1450 0 0 {name=P8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1450 0 0 {name=l161 lab=cmpclk}
C {lab_pin.sym} 1220 1420 0 0 {name=l162 lab=n2}
C {lab_pin.sym} 1220 1480 0 0 {name=l163 lab=g2}
C {lab_pin.sym} 1220 1450 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=N7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l165 lab=rd}
C {lab_pin.sym} 1220 1570 0 0 {name=l166 lab=g2}
C {lab_pin.sym} 1220 1630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1600 0 0 {name=N8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 1600 0 0 {name=l169 lab=cmpclk}
C {lab_pin.sym} 1370 1570 0 0 {name=l170 lab=g2}
C {lab_pin.sym} 1370 1630 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1370 1600 0 0 {name=l172 lab=vss}
T {evb: cmpclk delayed about 0.1 ns, after the plates float} 1580 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 1300 0 0 {name=P9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 1300 0 0 {name=l173 lab=cmpclk}
C {lab_pin.sym} 1570 1270 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1570 1330 0 0 {name=l175 lab=e1}
C {lab_pin.sym} 1570 1300 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 1600 0 0 {name=N9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 1600 0 0 {name=l177 lab=cmpclk}
C {lab_pin.sym} 1570 1570 0 0 {name=l178 lab=e1}
C {lab_pin.sym} 1570 1630 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1570 1600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1300 0 0 {name=P10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1730 1300 0 0 {name=l181 lab=e1}
C {lab_pin.sym} 1770 1270 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1770 1330 0 0 {name=l183 lab=e2}
C {lab_pin.sym} 1770 1300 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1600 0 0 {name=N10 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1730 1600 0 0 {name=l185 lab=e1}
C {lab_pin.sym} 1770 1570 0 0 {name=l186 lab=e2}
C {lab_pin.sym} 1770 1630 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1770 1600 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 1300 0 0 {name=P11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 1300 0 0 {name=l189 lab=e2}
C {lab_pin.sym} 1970 1270 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1970 1330 0 0 {name=l191 lab=evb}
C {lab_pin.sym} 1970 1300 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 1600 0 0 {name=N11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 1600 0 0 {name=l193 lab=e2}
C {lab_pin.sym} 1970 1570 0 0 {name=l194 lab=evb}
C {lab_pin.sym} 1970 1630 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1970 1600 0 0 {name=l196 lab=vss}
T {tail, W=8 for the 16 um2 pair} 630 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=MT L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1900 0 0 {name=l197 lab=evb}
C {lab_pin.sym} 620 1870 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 620 1930 0 0 {name=l199 lab=t}
C {lab_pin.sym} 620 1900 0 0 {name=l200 lab=vdd}
T {PMOS input pair, 16 um2 each: random offset} 230 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=M1 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l201 lab=a}
C {lab_pin.sym} 420 2070 0 0 {name=l202 lab=t}
C {lab_pin.sym} 420 2130 0 0 {name=l203 lab=x1}
C {lab_pin.sym} 420 2100 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=M2 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l205 lab=b}
C {lab_pin.sym} 820 2070 0 0 {name=l206 lab=t}
C {lab_pin.sym} 820 2130 0 0 {name=l207 lab=x2}
C {lab_pin.sym} 820 2100 0 0 {name=l208 lab=vdd}
T {cross-coupled pairs W=4 and W=2 at L=0.5: twice the width for offset; L=1 left small inputs unresolved at ss, -40 C} 230 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2300 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2300 0 0 {name=l209 lab=o2}
C {lab_pin.sym} 420 2270 0 0 {name=l210 lab=x1}
C {lab_pin.sym} 420 2330 0 0 {name=l211 lab=o1}
C {lab_pin.sym} 420 2300 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2300 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2300 0 0 {name=l213 lab=o1}
C {lab_pin.sym} 820 2270 0 0 {name=l214 lab=x2}
C {lab_pin.sym} 820 2330 0 0 {name=l215 lab=o2}
C {lab_pin.sym} 820 2300 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2500 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2500 0 0 {name=l217 lab=o2}
C {lab_pin.sym} 420 2470 0 0 {name=l218 lab=o1}
C {lab_pin.sym} 420 2530 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 420 2500 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2500 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2500 0 0 {name=l221 lab=o1}
C {lab_pin.sym} 820 2470 0 0 {name=l222 lab=o2}
C {lab_pin.sym} 820 2530 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 820 2500 0 0 {name=l224 lab=vss}
T {precharge o1, o2, x1, x2 to vss; W=1 L=0.3: 4x area, their injection mismatch} 1130 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2100 0 0 {name=MR1 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2100 0 0 {name=l225 lab=evb}
C {lab_pin.sym} 1120 2070 0 0 {name=l226 lab=o1}
C {lab_pin.sym} 1120 2130 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1120 2100 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2100 0 0 {name=MR2 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2100 0 0 {name=l229 lab=evb}
C {lab_pin.sym} 1320 2070 0 0 {name=l230 lab=o2}
C {lab_pin.sym} 1320 2130 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1320 2100 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MR3 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2100 0 0 {name=l233 lab=evb}
C {lab_pin.sym} 1520 2070 0 0 {name=l234 lab=x1}
C {lab_pin.sym} 1520 2130 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1520 2100 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2100 0 0 {name=MR4 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2100 0 0 {name=l237 lab=evb}
C {lab_pin.sym} 1720 2070 0 0 {name=l238 lab=x2}
C {lab_pin.sym} 1720 2130 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1720 2100 0 0 {name=l240 lab=vss}
T {NOR SR latch: o2 sets q (Vc > Vr), o1 resets; holds while both low} 30 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=P12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l241 lab=o1}
C {lab_pin.sym} 20 2670 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 20 2730 0 0 {name=l243 lab=n3}
C {lab_pin.sym} 20 2700 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2850 0 0 {name=P13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2850 0 0 {name=l245 lab=qb}
C {lab_pin.sym} 20 2820 0 0 {name=l246 lab=n3}
C {lab_pin.sym} 20 2880 0 0 {name=l247 lab=q}
C {lab_pin.sym} 20 2850 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=N12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l249 lab=o1}
C {lab_pin.sym} 20 2970 0 0 {name=l250 lab=q}
C {lab_pin.sym} 20 3030 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 3000 0 0 {name=N13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 3000 0 0 {name=l253 lab=qb}
C {lab_pin.sym} 170 2970 0 0 {name=l254 lab=q}
C {lab_pin.sym} 170 3030 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 170 3000 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=P14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l257 lab=o2}
C {lab_pin.sym} 420 2670 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 420 2730 0 0 {name=l259 lab=n4}
C {lab_pin.sym} 420 2700 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2850 0 0 {name=P15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2850 0 0 {name=l261 lab=q}
C {lab_pin.sym} 420 2820 0 0 {name=l262 lab=n4}
C {lab_pin.sym} 420 2880 0 0 {name=l263 lab=qb}
C {lab_pin.sym} 420 2850 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=N14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3000 0 0 {name=l265 lab=o2}
C {lab_pin.sym} 420 2970 0 0 {name=l266 lab=qb}
C {lab_pin.sym} 420 3030 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 420 3000 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 3000 0 0 {name=N15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 3000 0 0 {name=l269 lab=q}
C {lab_pin.sym} 570 2970 0 0 {name=l270 lab=qb}
C {lab_pin.sym} 570 3030 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 570 3000 0 0 {name=l272 lab=vss}
T {cmp buffer: one flip-flop input} 830 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=P16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2700 0 0 {name=l273 lab=qb}
C {lab_pin.sym} 820 2670 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 820 2730 0 0 {name=l275 lab=cmp}
C {lab_pin.sym} 820 2700 0 0 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=N16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3000 0 0 {name=l277 lab=qb}
C {lab_pin.sym} 820 2970 0 0 {name=l278 lab=cmp}
C {lab_pin.sym} 820 3030 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 820 3000 0 0 {name=l280 lab=vss}
