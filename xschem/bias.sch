v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm core: beta multiplier, K = 4} -20 -960 0 0 0.3 0.3 {}
T {bandgap: current mode (Banba), I = VBE/R2 + VT ln8/R1} 2100 -1300 0 0 0.3 0.3 {}
T {start-up sense, kick and ok} -20 -120 0 0 0.3 0.3 {}
T {unit PMOS W=5 L=0.5 carries 5 uA} -20 -930 0 0 0.2 0.2 {}
T {core 25 uA, Vsd ~0.35 V} 40 -840 0 0 0.2 0.2 {}
T {cascode, gate cgm} 40 -690 0 0 0.2 0.2 {}
T {W/L 3.2: 100 uA out at tt} 40 -540 0 0 0.2 0.2 {}
T {K = 4, mult=4} 290 -540 0 0 0.2 0.2 {}
T {4 Ru: gm = 1/R} 290 -390 0 0 0.2 0.2 {}
T {L=2: sets Vsd of mains} 540 -840 0 0 0.2 0.2 {}
T {25 uA sink for cgm} 540 -540 0 0 0.2 0.2 {}
T {ib_ctle: 20 bandgap units, V_BG/R_x x 20 = 100 uA at tt.
I*R holds, and with it the CTLE's linear range I*Rs; the constant-gm current
spans 64 (ss, -40 C) to 173 uA (ff, 125 C): 11 % compression at one end, 4.5 mA at the other} 790 -900 0 0 0.2 0.2 {}
T {cascoded, gate cbg: port 0.4 to 1.2 V} 790 -690 0 0 0.2 0.2 {}
T {10 uA sense copy} 1040 -840 0 0 0.2 0.2 {}
T {two L=10: ~2-4 uA pull-down} 1040 -540 0 0 0.2 0.2 {}
T {slows sx on the ramp} 1170 -560 0 0 0.2 0.2 {}
T {weak kick, ~30 uA} 1340 -540 0 0 0.2 0.2 {}
T {pd: rails to off} 1340 -840 0 0 0.2 0.2 {}
T {pgm line to the output leg, ~100 um} 1840 -840 0 0 0.2 0.2 {}
T {branch 10 uA, Vsd ~0.24 V} 2240 -840 0 0 0.2 0.2 {}
T {cascode, gate cbg} 2240 -690 0 0 0.2 0.2 {}
T {116 Ru = R2 = R_x} 2000 -420 0 0 0.2 0.2 {}
T {1x} 2340 -390 0 0 0.2 0.2 {}
T {12 Ru = R1, R2/R1 ~ 9.7} 2540 -390 0 0 0.2 0.2 {}
T {8x, around Q1} 2660 -240 0 0 0.2 0.2 {}
T {116 Ru = R2} 2770 -390 0 0 0.2 0.2 {}
T {amp load, same density as mains} 3040 -840 0 0 0.2 0.2 {}
T {NMOS pair at VBE: weak inversion} 3040 -540 0 0 0.2 0.2 {}
T {tail ~10 uA; triode at ss 125 C} 3290 -390 0 0 0.2 0.2 {}
T {2.5 pF: dominant pole, PM >= 70 deg} 3490 -840 0 0 0.2 0.2 {}
T {pbg line to 9 legs (ib_ctle among them), ~200 um} 3490 -690 0 0 0.2 0.2 {}
T {10 uA into nbg} 3740 -840 0 0 0.2 0.2 {}
T {L=2: sets Vsd of mains} 3990 -840 0 0 0.2 0.2 {}
T {10 uA sense copy} 4240 -840 0 0 0.2 0.2 {}
T {~5 uA from the gm core} 4240 -540 0 0 0.2 0.2 {}
T {slows sx on the ramp} 4370 -560 0 0 0.2 0.2 {}
T {weak kick, ~30 uA} 4540 -540 0 0 0.2 0.2 {}
T {pd: rails to off} 4540 -840 0 0 0.2 0.2 {}
T {10 uA each, cascoded} 2240 -1190 0 0 0.2 0.2 {}
T {20 uA: mult 4} 2540 -1190 0 0 0.2 0.2 {}
T {kg = nor(sxg, pd)} 240 -80 0 0 0.2 0.2 {}
T {kb = nor(sxb, pd)} 740 -80 0 0 0.2 0.2 {}
T {okb = nand3(sxg, sxb, pdb)} 1240 -80 0 0 0.2 0.2 {}
T {ok driver} 1990 -110 0 0 0.2 0.2 {}
C {ipin.sym} -600 -1300 0 0 {name=p1 lab=pd}
C {opin.sym} -600 -1270 0 0 {name=p2 lab=ok}
C {opin.sym} -600 -1240 0 0 {name=p3 lab=ib_ctle}
C {opin.sym} -600 -1210 0 0 {name=p4 lab=ib_dac0}
C {opin.sym} -600 -1180 0 0 {name=p5 lab=ib_dac1}
C {opin.sym} -600 -1150 0 0 {name=p6 lab=ib_dac2}
C {opin.sym} -600 -1120 0 0 {name=p7 lab=ib_dac3}
C {opin.sym} -600 -1090 0 0 {name=p8 lab=ib_dac4}
C {opin.sym} -600 -1060 0 0 {name=p9 lab=ib_dac5}
C {opin.sym} -600 -1030 0 0 {name=p10 lab=ib_cal}
C {iopin.sym} -600 -1000 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -970 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MP1 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l_mp1s lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l_mp1g lab=pgm}
C {lab_pin.sym} 20 -770 0 0 {name=l_mp1d lab=g1}
C {lab_pin.sym} 20 -800 0 0 {name=l_mp1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=MC1 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -680 0 0 {name=l_mc1s lab=g1}
C {lab_pin.sym} -20 -650 0 0 {name=l_mc1g lab=cgm}
C {lab_pin.sym} 20 -620 0 0 {name=l_mc1d lab=ngm}
C {lab_pin.sym} 20 -650 0 0 {name=l_mc1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M1 L=1 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l_m1d lab=ngm}
C {lab_pin.sym} -20 -500 0 0 {name=l_m1g lab=ngm}
C {lab_pin.sym} 20 -470 0 0 {name=l_m1s lab=vss}
C {lab_pin.sym} 20 -500 0 0 {name=l_m1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -800 0 0 {name=MP2 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -830 0 0 {name=l_mp2s lab=vdd}
C {lab_pin.sym} 230 -800 0 0 {name=l_mp2g lab=pgm}
C {lab_pin.sym} 270 -770 0 0 {name=l_mp2d lab=g2}
C {lab_pin.sym} 270 -800 0 0 {name=l_mp2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -650 0 0 {name=MC2 L=0.5 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -680 0 0 {name=l_mc2s lab=g2}
C {lab_pin.sym} 230 -650 0 0 {name=l_mc2g lab=cgm}
C {lab_pin.sym} 270 -620 0 0 {name=l_mc2d lab=pgm}
C {lab_pin.sym} 270 -650 0 0 {name=l_mc2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -500 0 0 {name=M2 L=1 W=3.2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -530 0 0 {name=l_m2d lab=pgm}
C {lab_pin.sym} 230 -500 0 0 {name=l_m2g lab=ngm}
C {lab_pin.sym} 270 -470 0 0 {name=l_m2s lab=sgm}
C {lab_pin.sym} 270 -500 0 0 {name=l_m2b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 270 -350 0 0 {name=RGM[3:0] W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 270 -380 0 0 {name=l_rgmp lab=sgm,rg[2:0]}
C {lab_pin.sym} 270 -320 0 0 {name=l_rgmm lab=rg[2:0],vss}
C {lab_pin.sym} 250 -350 0 0 {name=l_rgmb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -800 0 0 {name=MCBG L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -830 0 0 {name=l_mcbgs lab=vdd}
C {lab_pin.sym} 480 -800 0 0 {name=l_mcbgg lab=cgm}
C {lab_pin.sym} 520 -770 0 0 {name=l_mcbgd lab=cgm}
C {lab_pin.sym} 520 -800 0 0 {name=l_mcbgb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=MNBG L=1 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 0 {name=l_mnbgd lab=cgm}
C {lab_pin.sym} 480 -500 0 0 {name=l_mnbgg lab=ngm}
C {lab_pin.sym} 520 -470 0 0 {name=l_mnbgs lab=vss}
C {lab_pin.sym} 520 -500 0 0 {name=l_mnbgb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 -800 0 0 {name=MPO L=0.5 W=5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -830 0 0 {name=l_mpos lab=vdd}
C {lab_pin.sym} 730 -800 0 0 {name=l_mpog lab=pbg}
C {lab_pin.sym} 770 -770 0 0 {name=l_mpod lab=go}
C {lab_pin.sym} 770 -800 0 0 {name=l_mpob lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 -650 0 0 {name=MCO L=0.5 W=5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -680 0 0 {name=l_mcos lab=go}
C {lab_pin.sym} 730 -650 0 0 {name=l_mcog lab=cbg}
C {lab_pin.sym} 770 -620 0 0 {name=l_mcod lab=ib_ctle}
C {lab_pin.sym} 770 -650 0 0 {name=l_mcob lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MPSG L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 0 {name=l_mpsgs lab=vdd}
C {lab_pin.sym} 980 -800 0 0 {name=l_mpsgg lab=pgm}
C {lab_pin.sym} 1020 -770 0 0 {name=l_mpsgd lab=sg1}
C {lab_pin.sym} 1020 -800 0 0 {name=l_mpsgb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=MCSG L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -680 0 0 {name=l_mcsgs lab=sg1}
C {lab_pin.sym} 980 -650 0 0 {name=l_mcsgg lab=cgm}
C {lab_pin.sym} 1020 -620 0 0 {name=l_mcsgd lab=sxg}
C {lab_pin.sym} 1020 -650 0 0 {name=l_mcsgb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MNPG L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l_mnpgd lab=sxg}
C {lab_pin.sym} 980 -500 0 0 {name=l_mnpgg lab=vdd}
C {lab_pin.sym} 1020 -470 0 0 {name=l_mnpgs lab=spg}
C {lab_pin.sym} 1020 -500 0 0 {name=l_mnpgb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=MNPG2 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 0 {name=l_mnpg2d lab=spg}
C {lab_pin.sym} 980 -350 0 0 {name=l_mnpg2g lab=vdd}
C {lab_pin.sym} 1020 -320 0 0 {name=l_mnpg2s lab=vss}
C {lab_pin.sym} 1020 -350 0 0 {name=l_mnpg2b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -500 0 0 {name=CSG model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -530 0 0 {name=l_csgt lab=sxg}
C {lab_pin.sym} 1150 -470 0 0 {name=l_csgb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=MK1G L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 0 {name=l_mk1gd lab=pgm}
C {lab_pin.sym} 1280 -500 0 0 {name=l_mk1gg lab=kg}
C {lab_pin.sym} 1320 -470 0 0 {name=l_mk1gs lab=vss}
C {lab_pin.sym} 1320 -500 0 0 {name=l_mk1gb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -500 0 0 {name=MK2G L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -530 0 0 {name=l_mk2gd lab=cgm}
C {lab_pin.sym} 1530 -500 0 0 {name=l_mk2gg lab=kg}
C {lab_pin.sym} 1570 -470 0 0 {name=l_mk2gs lab=vss}
C {lab_pin.sym} 1570 -500 0 0 {name=l_mk2gb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MD1G L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 0 {name=l_md1gs lab=vdd}
C {lab_pin.sym} 1280 -800 0 0 {name=l_md1gg lab=pdb}
C {lab_pin.sym} 1320 -770 0 0 {name=l_md1gd lab=pgm}
C {lab_pin.sym} 1320 -800 0 0 {name=l_md1gb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -800 0 0 {name=MD2G L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -830 0 0 {name=l_md2gs lab=vdd}
C {lab_pin.sym} 1530 -800 0 0 {name=l_md2gg lab=pdb}
C {lab_pin.sym} 1570 -770 0 0 {name=l_md2gd lab=cgm}
C {lab_pin.sym} 1570 -800 0 0 {name=l_md2gb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MD3G L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 0 {name=l_md3gd lab=ngm}
C {lab_pin.sym} 1780 -500 0 0 {name=l_md3gg lab=pd}
C {lab_pin.sym} 1820 -470 0 0 {name=l_md3gs lab=vss}
C {lab_pin.sym} 1820 -500 0 0 {name=l_md3gb lab=vss}
C {capa.sym} 1800 -800 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -830 0 0 {name=l_cw2t lab=pgm}
C {lab_pin.sym} 1800 -770 0 0 {name=l_cw2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=MPA L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -830 0 0 {name=l_mpas lab=vdd}
C {lab_pin.sym} 2180 -800 0 0 {name=l_mpag lab=pbg}
C {lab_pin.sym} 2220 -770 0 0 {name=l_mpad lab=a1}
C {lab_pin.sym} 2220 -800 0 0 {name=l_mpab lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -650 0 0 {name=MCA L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -680 0 0 {name=l_mcas lab=a1}
C {lab_pin.sym} 2180 -650 0 0 {name=l_mcag lab=cbg}
C {lab_pin.sym} 2220 -620 0 0 {name=l_mcad lab=va}
C {lab_pin.sym} 2220 -650 0 0 {name=l_mcab lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2150 -350 0 0 {name=R2A[115:0] W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2150 -380 0 0 {name=l_r2ap lab=va,r2a[114:0]}
C {lab_pin.sym} 2150 -320 0 0 {name=l_r2am lab=r2a[114:0],vss}
C {lab_pin.sym} 2130 -350 0 0 {name=l_r2ab lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2300 -350 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 -380 0 0 {name=l_q1e lab=va}
C {lab_pin.sym} 2280 -350 0 0 {name=l_q1b lab=vss}
C {lab_pin.sym} 2320 -320 0 0 {name=l_q1c lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -800 0 0 {name=MPB L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -830 0 0 {name=l_mpbs lab=vdd}
C {lab_pin.sym} 2480 -800 0 0 {name=l_mpbg lab=pbg}
C {lab_pin.sym} 2520 -770 0 0 {name=l_mpbd lab=b1}
C {lab_pin.sym} 2520 -800 0 0 {name=l_mpbb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -650 0 0 {name=MCB L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -680 0 0 {name=l_mcbs lab=b1}
C {lab_pin.sym} 2480 -650 0 0 {name=l_mcbg lab=cbg}
C {lab_pin.sym} 2520 -620 0 0 {name=l_mcbd lab=vb}
C {lab_pin.sym} 2520 -650 0 0 {name=l_mcbb lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2520 -350 0 0 {name=R1[11:0] W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 -380 0 0 {name=l_r1p lab=vb,r1n[10:0]}
C {lab_pin.sym} 2520 -320 0 0 {name=l_r1m lab=r1n[10:0],ve2}
C {lab_pin.sym} 2500 -350 0 0 {name=l_r1b lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2620 -200 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 2640 -230 0 0 {name=l_q2e lab=ve2}
C {lab_pin.sym} 2600 -200 0 0 {name=l_q2b lab=vss}
C {lab_pin.sym} 2640 -170 0 0 {name=l_q2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 -350 0 0 {name=R2B[115:0] W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2750 -380 0 0 {name=l_r2bp lab=vb,r2b[114:0]}
C {lab_pin.sym} 2750 -320 0 0 {name=l_r2bm lab=r2b[114:0],vss}
C {lab_pin.sym} 2730 -350 0 0 {name=l_r2bb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=MLB L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 0 {name=l_mlbs lab=vdd}
C {lab_pin.sym} 2980 -800 0 0 {name=l_mlbg lab=ald}
C {lab_pin.sym} 3020 -770 0 0 {name=l_mlbd lab=ald}
C {lab_pin.sym} 3020 -800 0 0 {name=l_mlbb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -800 0 0 {name=MLA L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -830 0 0 {name=l_mlas lab=vdd}
C {lab_pin.sym} 3230 -800 0 0 {name=l_mlag lab=ald}
C {lab_pin.sym} 3270 -770 0 0 {name=l_mlad lab=pbg}
C {lab_pin.sym} 3270 -800 0 0 {name=l_mlab lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -500 0 0 {name=MNB L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 0 {name=l_mnbd lab=ald}
C {lab_pin.sym} 2980 -500 0 0 {name=l_mnbg lab=vb}
C {lab_pin.sym} 3020 -470 0 0 {name=l_mnbs lab=tail}
C {lab_pin.sym} 3020 -500 0 0 {name=l_mnbb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -500 0 0 {name=MNA L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -530 0 0 {name=l_mnad lab=pbg}
C {lab_pin.sym} 3230 -500 0 0 {name=l_mnag lab=va}
C {lab_pin.sym} 3270 -470 0 0 {name=l_mnas lab=tail}
C {lab_pin.sym} 3270 -500 0 0 {name=l_mnab lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -350 0 0 {name=MT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -380 0 0 {name=l_mtd lab=tail}
C {lab_pin.sym} 3230 -350 0 0 {name=l_mtg lab=nbg}
C {lab_pin.sym} 3270 -320 0 0 {name=l_mts lab=vss}
C {lab_pin.sym} 3270 -350 0 0 {name=l_mtb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 -800 0 0 {name=CC model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 3450 -830 0 0 {name=l_cct lab=pbg}
C {lab_pin.sym} 3450 -770 0 0 {name=l_ccb lab=vdd}
C {capa.sym} 3450 -650 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3450 -680 0 0 {name=l_cw1t lab=pbg}
C {lab_pin.sym} 3450 -620 0 0 {name=l_cw1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -800 0 0 {name=MPN L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -830 0 0 {name=l_mpns lab=vdd}
C {lab_pin.sym} 3680 -800 0 0 {name=l_mpng lab=pbg}
C {lab_pin.sym} 3720 -770 0 0 {name=l_mpnd lab=n1}
C {lab_pin.sym} 3720 -800 0 0 {name=l_mpnb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -650 0 0 {name=MCN L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -680 0 0 {name=l_mcns lab=n1}
C {lab_pin.sym} 3680 -650 0 0 {name=l_mcng lab=cbg}
C {lab_pin.sym} 3720 -620 0 0 {name=l_mcnd lab=nbg}
C {lab_pin.sym} 3720 -650 0 0 {name=l_mcnb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -500 0 0 {name=MNN L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -530 0 0 {name=l_mnnd lab=nbg}
C {lab_pin.sym} 3680 -500 0 0 {name=l_mnng lab=nbg}
C {lab_pin.sym} 3720 -470 0 0 {name=l_mnns lab=vss}
C {lab_pin.sym} 3720 -500 0 0 {name=l_mnnb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3950 -800 0 0 {name=MCBB L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -830 0 0 {name=l_mcbbs lab=vdd}
C {lab_pin.sym} 3930 -800 0 0 {name=l_mcbbg lab=cbg}
C {lab_pin.sym} 3970 -770 0 0 {name=l_mcbbd lab=cbg}
C {lab_pin.sym} 3970 -800 0 0 {name=l_mcbbb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -500 0 0 {name=MNCB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -530 0 0 {name=l_mncbd lab=cbg}
C {lab_pin.sym} 3930 -500 0 0 {name=l_mncbg lab=nbg}
C {lab_pin.sym} 3970 -470 0 0 {name=l_mncbs lab=vss}
C {lab_pin.sym} 3970 -500 0 0 {name=l_mncbb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -800 0 0 {name=MPSB L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -830 0 0 {name=l_mpsbs lab=vdd}
C {lab_pin.sym} 4180 -800 0 0 {name=l_mpsbg lab=pbg}
C {lab_pin.sym} 4220 -770 0 0 {name=l_mpsbd lab=sb1}
C {lab_pin.sym} 4220 -800 0 0 {name=l_mpsbb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -650 0 0 {name=MCSB L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -680 0 0 {name=l_mcsbs lab=sb1}
C {lab_pin.sym} 4180 -650 0 0 {name=l_mcsbg lab=cbg}
C {lab_pin.sym} 4220 -620 0 0 {name=l_mcsbd lab=sxb}
C {lab_pin.sym} 4220 -650 0 0 {name=l_mcsbb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -500 0 0 {name=MNPB L=1 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -530 0 0 {name=l_mnpbd lab=sxb}
C {lab_pin.sym} 4180 -500 0 0 {name=l_mnpbg lab=ngm}
C {lab_pin.sym} 4220 -470 0 0 {name=l_mnpbs lab=vss}
C {lab_pin.sym} 4220 -500 0 0 {name=l_mnpbb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4350 -500 0 0 {name=CSB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4350 -530 0 0 {name=l_csbt lab=sxb}
C {lab_pin.sym} 4350 -470 0 0 {name=l_csbb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -500 0 0 {name=MK1B L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -530 0 0 {name=l_mk1bd lab=pbg}
C {lab_pin.sym} 4480 -500 0 0 {name=l_mk1bg lab=kb}
C {lab_pin.sym} 4520 -470 0 0 {name=l_mk1bs lab=vss}
C {lab_pin.sym} 4520 -500 0 0 {name=l_mk1bb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4750 -500 0 0 {name=MK2B L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4770 -530 0 0 {name=l_mk2bd lab=cbg}
C {lab_pin.sym} 4730 -500 0 0 {name=l_mk2bg lab=kb}
C {lab_pin.sym} 4770 -470 0 0 {name=l_mk2bs lab=vss}
C {lab_pin.sym} 4770 -500 0 0 {name=l_mk2bb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -800 0 0 {name=MD1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -830 0 0 {name=l_md1bs lab=vdd}
C {lab_pin.sym} 4480 -800 0 0 {name=l_md1bg lab=pdb}
C {lab_pin.sym} 4520 -770 0 0 {name=l_md1bd lab=pbg}
C {lab_pin.sym} 4520 -800 0 0 {name=l_md1bb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4750 -800 0 0 {name=MD2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4770 -830 0 0 {name=l_md2bs lab=vdd}
C {lab_pin.sym} 4730 -800 0 0 {name=l_md2bg lab=pdb}
C {lab_pin.sym} 4770 -770 0 0 {name=l_md2bd lab=cbg}
C {lab_pin.sym} 4770 -800 0 0 {name=l_md2bb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -500 0 0 {name=MD3B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -530 0 0 {name=l_md3bd lab=nbg}
C {lab_pin.sym} 4980 -500 0 0 {name=l_md3bg lab=pd}
C {lab_pin.sym} 5020 -470 0 0 {name=l_md3bs lab=vss}
C {lab_pin.sym} 5020 -500 0 0 {name=l_md3bb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1150 0 0 {name=MPD[5:0] L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -1180 0 0 {name=l_mpds lab=vdd}
C {lab_pin.sym} 2180 -1150 0 0 {name=l_mpdg lab=pbg}
C {lab_pin.sym} 2220 -1120 0 0 {name=l_mpdd lab=od[5:0]}
C {lab_pin.sym} 2220 -1150 0 0 {name=l_mpdb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1000 0 0 {name=MCD[5:0] L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -1030 0 0 {name=l_mcds lab=od[5:0]}
C {lab_pin.sym} 2180 -1000 0 0 {name=l_mcdg lab=cbg}
C {lab_pin.sym} 2220 -970 0 0 {name=l_mcdd lab=ib_dac5,ib_dac4,ib_dac3,ib_dac2,ib_dac1,ib_dac0}
C {lab_pin.sym} 2220 -1000 0 0 {name=l_mcdb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1150 0 0 {name=MPC L=0.5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -1180 0 0 {name=l_mpcs lab=vdd}
C {lab_pin.sym} 2480 -1150 0 0 {name=l_mpcg lab=pbg}
C {lab_pin.sym} 2520 -1120 0 0 {name=l_mpcd lab=oc}
C {lab_pin.sym} 2520 -1150 0 0 {name=l_mpcb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1000 0 0 {name=MCC L=0.5 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -1030 0 0 {name=l_mccs lab=oc}
C {lab_pin.sym} 2480 -1000 0 0 {name=l_mccg lab=cbg}
C {lab_pin.sym} 2520 -970 0 0 {name=l_mccd lab=ib_cal}
C {lab_pin.sym} 2520 -1000 0 0 {name=l_mccb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_mi1ps lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l_mi1pg lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l_mi1pd lab=pdb}
C {lab_pin.sym} 20 0 0 0 {name=l_mi1pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l_mi1nd lab=pdb}
C {lab_pin.sym} -20 150 0 0 {name=l_mi1ng lab=pd}
C {lab_pin.sym} 20 180 0 0 {name=l_mi1ns lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l_mi1nb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MN1P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l_mn1p1s lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l_mn1p1g lab=sxg}
C {lab_pin.sym} 270 30 0 0 {name=l_mn1p1d lab=kg1}
C {lab_pin.sym} 270 0 0 0 {name=l_mn1p1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 150 0 0 {name=MN1P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 120 0 0 {name=l_mn1p2s lab=kg1}
C {lab_pin.sym} 230 150 0 0 {name=l_mn1p2g lab=pd}
C {lab_pin.sym} 270 180 0 0 {name=l_mn1p2d lab=kg}
C {lab_pin.sym} 270 150 0 0 {name=l_mn1p2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MN1N1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 270 0 0 {name=l_mn1n1d lab=kg}
C {lab_pin.sym} 230 300 0 0 {name=l_mn1n1g lab=sxg}
C {lab_pin.sym} 270 330 0 0 {name=l_mn1n1s lab=vss}
C {lab_pin.sym} 270 300 0 0 {name=l_mn1n1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN1N2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l_mn1n2d lab=kg}
C {lab_pin.sym} 480 300 0 0 {name=l_mn1n2g lab=pd}
C {lab_pin.sym} 520 330 0 0 {name=l_mn1n2s lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l_mn1n2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MN2P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l_mn2p1s lab=vdd}
C {lab_pin.sym} 730 0 0 0 {name=l_mn2p1g lab=sxb}
C {lab_pin.sym} 770 30 0 0 {name=l_mn2p1d lab=kb1}
C {lab_pin.sym} 770 0 0 0 {name=l_mn2p1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 150 0 0 {name=MN2P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 120 0 0 {name=l_mn2p2s lab=kb1}
C {lab_pin.sym} 730 150 0 0 {name=l_mn2p2g lab=pd}
C {lab_pin.sym} 770 180 0 0 {name=l_mn2p2d lab=kb}
C {lab_pin.sym} 770 150 0 0 {name=l_mn2p2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MN2N1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 270 0 0 {name=l_mn2n1d lab=kb}
C {lab_pin.sym} 730 300 0 0 {name=l_mn2n1g lab=sxb}
C {lab_pin.sym} 770 330 0 0 {name=l_mn2n1s lab=vss}
C {lab_pin.sym} 770 300 0 0 {name=l_mn2n1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN2N2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l_mn2n2d lab=kb}
C {lab_pin.sym} 980 300 0 0 {name=l_mn2n2g lab=pd}
C {lab_pin.sym} 1020 330 0 0 {name=l_mn2n2s lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l_mn2n2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MN3P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l_mn3p1s lab=vdd}
C {lab_pin.sym} 1230 0 0 0 {name=l_mn3p1g lab=sxg}
C {lab_pin.sym} 1270 30 0 0 {name=l_mn3p1d lab=okb}
C {lab_pin.sym} 1270 0 0 0 {name=l_mn3p1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MN3P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l_mn3p2s lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l_mn3p2g lab=sxb}
C {lab_pin.sym} 1520 30 0 0 {name=l_mn3p2d lab=okb}
C {lab_pin.sym} 1520 0 0 0 {name=l_mn3p2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MN3P3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l_mn3p3s lab=vdd}
C {lab_pin.sym} 1730 0 0 0 {name=l_mn3p3g lab=pdb}
C {lab_pin.sym} 1770 30 0 0 {name=l_mn3p3d lab=okb}
C {lab_pin.sym} 1770 0 0 0 {name=l_mn3p3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 150 0 0 {name=MN3N1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 120 0 0 {name=l_mn3n1d lab=okb}
C {lab_pin.sym} 1230 150 0 0 {name=l_mn3n1g lab=sxg}
C {lab_pin.sym} 1270 180 0 0 {name=l_mn3n1s lab=na1}
C {lab_pin.sym} 1270 150 0 0 {name=l_mn3n1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MN3N2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 270 0 0 {name=l_mn3n2d lab=na1}
C {lab_pin.sym} 1230 300 0 0 {name=l_mn3n2g lab=sxb}
C {lab_pin.sym} 1270 330 0 0 {name=l_mn3n2s lab=na2}
C {lab_pin.sym} 1270 300 0 0 {name=l_mn3n2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 450 0 0 {name=MN3N3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 420 0 0 {name=l_mn3n3d lab=na2}
C {lab_pin.sym} 1230 450 0 0 {name=l_mn3n3g lab=pdb}
C {lab_pin.sym} 1270 480 0 0 {name=l_mn3n3s lab=vss}
C {lab_pin.sym} 1270 450 0 0 {name=l_mn3n3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MI5P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_mi5ps lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l_mi5pg lab=okdb}
C {lab_pin.sym} 2020 30 0 0 {name=l_mi5pd lab=ok}
C {lab_pin.sym} 2020 0 0 0 {name=l_mi5pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MI5N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l_mi5nd lab=ok}
C {lab_pin.sym} 1980 150 0 0 {name=l_mi5ng lab=okdb}
C {lab_pin.sym} 2020 180 0 0 {name=l_mi5ns lab=vss}
C {lab_pin.sym} 2020 150 0 0 {name=l_mi5nb lab=vss}
T {ok delay: 1 uA into 200 fF, ~200 ns of steady start} 2240 -80 0 0 0.2 0.2 {}
T {W=1: a fifth of a unit} 2290 -40 0 0 0.2 0.2 {}
T {fast reset} 2290 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MDP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l_mdp1s lab=vdd}
C {lab_pin.sym} 2230 0 0 0 {name=l_mdp1g lab=pgm}
C {lab_pin.sym} 2270 30 0 0 {name=l_mdp1d lab=dl1}
C {lab_pin.sym} 2270 0 0 0 {name=l_mdp1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2250 150 0 0 {name=MDP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 120 0 0 {name=l_mdp2s lab=dl1}
C {lab_pin.sym} 2230 150 0 0 {name=l_mdp2g lab=okb}
C {lab_pin.sym} 2270 180 0 0 {name=l_mdp2d lab=okd}
C {lab_pin.sym} 2270 150 0 0 {name=l_mdp2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2250 300 0 0 {name=MDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 270 0 0 {name=l_mdnd lab=okd}
C {lab_pin.sym} 2230 300 0 0 {name=l_mdng lab=okb}
C {lab_pin.sym} 2270 330 0 0 {name=l_mdns lab=vss}
C {lab_pin.sym} 2270 300 0 0 {name=l_mdnb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l_cdt lab=okd}
C {lab_pin.sym} 2400 330 0 0 {name=l_cdb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2550 0 0 0 {name=MI4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -30 0 0 {name=l_mi4ps lab=vdd}
C {lab_pin.sym} 2530 0 0 0 {name=l_mi4pg lab=okd}
C {lab_pin.sym} 2570 30 0 0 {name=l_mi4pd lab=okdb}
C {lab_pin.sym} 2570 0 0 0 {name=l_mi4pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 150 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 120 0 0 {name=l_mi4nd lab=okdb}
C {lab_pin.sym} 2530 150 0 0 {name=l_mi4ng lab=okd}
C {lab_pin.sym} 2570 180 0 0 {name=l_mi4ns lab=vss}
C {lab_pin.sym} 2570 150 0 0 {name=l_mi4nb lab=vss}
