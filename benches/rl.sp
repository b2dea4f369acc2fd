rl: differential return loss at the pads, with pad metal, ESD diodes, termination and CTLE input
* SDD11 at the pads from 10 MHz to 1 GHz into a 100 Ohm differential port. Per side the pad carries its
* metal and wire (ideal capacitors, estimates worked below), the kit's ESD diodes to vdd and vss, the
* termination (cell term) and the CTLE's input gate (cell ctle, extracted when drawn), biased as in the lane.
* Prints return_loss_db (worst |SDD11| over the sweep), rl_1ghz_db, the termination's dc differential
* resistance rdiff_ohm and common mode vcm_v, and the pad's shunt capacitance per side at 100 MHz.
.param code=15
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

Vdd vdd 0 {vdd}

* PAD METAL, per side (ideal; Magic's nominal sky130 coefficients, met5 and met4 to substrate, at every corner)
* 60 x 60 um met5 pad: 3600 um2 x 6.32 aF/um2 + 240 um x 38.85 aF/um = 22.8 + 9.3 = 32.1 fF
* (the low and high capacitance coefficients give 28.3 and 38.7 fF)
* pad to the diodes, term and CTLE gates, about 50 um of met4 4 um wide:
* 200 um2 x 8.42 aF/um2 + 108 um x 36.68 aF/um = 1.7 + 4.0 = 5.6 fF
Vpadp inp pp 0
Vpadn inn pn 0
Cpadp pp 0 32.1f
Cpadn pn 0 32.1f
Cwpadp pp 0 5.6f
Cwpadn pn 0 5.6f

* ESD DIODES, per side (an estimate of the size; the kit's diodes, their capacitance from its models)
* 2 kV HBM: 2 kV into the model's 1.5 kOhm gives 1.33 A peak. A zap above vdd goes forward through the
* p+/nwell diode into vdd (and the supply clamp), one below vss forward through the n+/pwell diode.
* A forward diode of this kind carries about 15 mA per um of junction edge facing its tap before it fails
* (a design figure, not a kit rule): 1.33 A needs 89 um; with a 2x margin for crowding at the stripe ends,
* 200 um: two stripes of 1 x 50 um, each with both long edges facing a tap, per diode (area 100 um2,
* perimeter 204 um). The kit's analog pads in its I/O library use the same 1 x 50 um stripe, one (minimum
* ESD) or five per diode.
* Reverse-biased at the term's common mode, the two diodes print c_esd_ff 172, 199 and 144 fF a side at tt,
* ss and ff; with the pad metal and wire, c_pad_ff 209, 236 and 182 fF, against the lumped 200 fF a side for
* pad and ESD that the lane's channel ends in: 5 % above it at tt, 18 % at ss, 9 % below at ff. The term and
* the CTLE's input add about 115 fF more (c_input_ff, the whole shunt seen from the port), in the lane too.
* The kit also models ESD diodes (diode_pw2nd_05v5_esd, diode_pd2nw_05v5_esd: 1.54 x the junction area and
* 1.1 Ohm in series); Magic extracts the plain diodes used here. With the ESD models at this size a hand
* run at tt gave c_esd_ff 251 fF and return_loss_db -23.1 dB (-24.8 dB here).
Vesdp pp ep 0
Vesdn pn en 0
Xdvssp 0 ep sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=204
Xdvddp ep vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=204
Xdvssn 0 en sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=204
Xdvddn en vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=204

* TERMINATION
Xterm inp inn vcm vdd 0 term

* CTLE at ccode 15, the code that the calibration loop sets at tt (6 at ss, 26 at ff, on the model); the
* code moves only the source nodes' bank, which the input sees through the pair's Cgs: hand runs at tt with
* codes 6 and 26 gave return_loss_db -25.1 and -24.5 dB against -24.8 dB at 15
Vc4 c4 0 {b4*vdd}
Vc3 c3 0 {b3*vdd}
Vc2 c2 0 {b2*vdd}
Vc1 c1 0 {b1*vdd}
Vc0 c0 0 {b0*vdd}
Xctle inp inn outp outn c4 c3 c2 c1 c0 ib vdd 0 ctle
* its load per side: the six slicer inputs (about 100 fF a side with the clock high, benches/ctle_boost.sp)
* and the output wire across them, 30 fF a side as in whipcord_rx
Clp outp 0 100f
Cln outn 0 100f
Cwctlep outp 0 30f
Cwctlen outn 0 30f

* BIAS: the CTLE's tail reference over its 200 um wire; the other outputs into their consumers' diodes
Xbias 0 ok ibb id0 id1 id2 id3 id4 id5 ical vdd 0 bias
Vmib ibb ib 0
Cwib ib 0 20f
XL0 id0 id0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL1 id1 id1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL2 id2 id2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL3 id3 id3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL4 id4 id4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL5 id5 id5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XLC ical ical 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 mult=13 m=13

* ---- PORT: 100 Ohm differential, a 1 V differential emf behind 50 Ohm a side, dc-blocked by 1 uF so that
* the pads sit at the term's own common mode (tests/test_rl.py runs the PORT, DC and SDD11 parts on known loads)
Vpp sp 0 dc 0 ac 0.5
Vpn sn 0 dc 0 ac 0.5 180
Rpp sp bp 50
Rpn sn bn 50
Cbp bp inp 1u
Cbn bn inn 1u
* dc test current into inp and out of inn, 0 during ac
Itest inn inp dc 0
* ---- end PORT

.control
* ---- DC: common mode, then 100 uA differential for the resistance between the pads
op
let vcm_v = v(vcm)
echo vcm_v = $&vcm_v
alter itest dc = 100u
op
let rdiff_ohm = (v(inp) - v(inn)) / 100u
echo rdiff_ohm = $&rdiff_ohm
alter itest dc = 0
* ---- end DC

* PAD CAPACITANCE per side at 100 MHz: ESD diodes alone, and with the pad metal and wire
ac lin 1 100meg 100meg
let c_esd_ff = imag(i(vesdp) / v(inp)) / (2 * pi * 100e6) * 1e15
let c_pad_ff = imag(i(vpadp) / v(inp)) / (2 * pi * 100e6) * 1e15
* and the whole shunt per side seen from the port, the CTLE's input with it: Y side = 2 i / vd
let c_input_ff = imag(2 * (v(sp) - v(bp)) / 50 / (v(inp) - v(inn))) / (2 * pi * 100e6) * 1e15
echo c_esd_ff = $&c_esd_ff
echo c_pad_ff = $&c_pad_ff
echo c_input_ff = $&c_input_ff

* ---- SDD11: the port's differential voltage vd with a 1 V emf: SDD11 = (Zd - 100)/(Zd + 100) = 2 vd - 1
ac dec 100 10meg 1g
let sdd11_db = db(2 * (v(inp) - v(inn)) - 1)
let return_loss_db = vecmax(sdd11_db)
let rl_1ghz_db = sdd11_db[length(sdd11_db) - 1]
echo return_loss_db = $&return_loss_db
echo rl_1ghz_db = $&rl_1ghz_db
* ---- end SDD11
* the analyses' CPU seconds, for the CI's CPU table (Total analysis time)
rusage time
.endc
.end
