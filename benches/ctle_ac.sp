ctle: ac response over the code, bias point, tail, source-node parasitics and compression
* Term at the pads, fed by an ideal differential source of 50 Ohm per side whose common mode follows vcm
* (the board's AC coupling). Tail current from the bias block. Load per side: six slicer inputs at 15 fF (ideal)
* and the output wire across them (30 fF).
* Each code's response goes to ac_code_N (f, re, im); python3 -m whipcord.fit fits its zero.
.param code=15 vd=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Ecm cm 0 vcm 0 1
Vd d 0 dc {vd} ac 1
Ep ap cm d 0 0.5
En an cm d 0 -0.5
Rp ap inp 50
Rn an inn 50
Xterm inp inn vcm vdd 0 term
Xbias 0 ok ibb id0 id1 id2 id3 id4 id5 ical vdd 0 bias
Vc4 c4 0 {b4*vdd}
Vc3 c3 0 {b3*vdd}
Vc2 c2 0 {b2*vdd}
Vc1 c1 0 {b1*vdd}
Vc0 c0 0 {b0*vdd}
Xctle inp inn outp outn c4 c3 c2 c1 c0 ib vddc 0 ctle
Clp outp 0 90f
Cln outn 0 90f
* the CTLE's output wire across the slicers, 30 fF a side, as in whipcord_rx
Cwctlep outp 0 30f
Cwctlen outn 0 30f
* bias wire to the CTLE, about 200 um, and its current meter
Cwib ib 0 20f
Vmib ibb ib 0
* the other bias outputs into their consumers' diodes
XL0 id0 id0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL1 id1 id1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL2 id2 id2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL3 id3 id3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL4 id4 id4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XL5 id5 id5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XLC ical ical 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* one unit resistor and one bank unit, to state Ru and Cm at this corner
Vru ru 0 1
XRu ru 0 0 sky130_fd_pr__res_high_po W=1.41 L=3.5 mult=1 m=1
Vcu cu 0 dc 0 ac 1
XCu cu 0 sky130_fd_pr__cap_mim_m3_1 W=5.21 L=5.21 MF=1 m=1
* and one bank switch, off with its drain at vss as an off unit's bottom plate sits, for its capacitance
XSw0 sw0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vsw0 sw0 0 0

.control
* BIAS POINT AND TAILS (code independent)
op
let ru_ohm = 1/(-i(vru))
let idd_ma = -i(vddc)*1e3
let ib_ua = i(vmib)*1e6
let vcm_v = v(vcm)
let out_cm_v = (v(outp)+v(outn))/2
let tail_v = (v(xctle.sp)+v(xctle.sn))/2
let bottom_margin_v = v(xctle.tp) - @m.xctle.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin_v = v(xctle.sp) - v(xctle.tp) - @m.xctle.xm3c.msky130_fd_pr__nfet_01v8[vdsat]
let gds_b = @m.xctle.xm3.msky130_fd_pr__nfet_01v8[gds]
let gds_c = @m.xctle.xm3c.msky130_fd_pr__nfet_01v8[gds]
let gm_c = @m.xctle.xm3c.msky130_fd_pr__nfet_01v8[gm] + @m.xctle.xm3c.msky130_fd_pr__nfet_01v8[gmbs]
* cascode output resistance: ro_c (1 + (gm + gmb)_c ro_b) + ro_b
let r_tail_kohm = ((1 + gm_c/gds_b)/gds_c + 1/gds_b)/1000
let r_tail_ratio = r_tail_kohm*1000/(ru_ohm/7)
let gm_pair_ms = @m.xctle.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let x_pair = gm_pair_ms*1e-3*ru_ohm/7
let vgs_pair_v = v(inp) - v(xctle.sp)
* source node p, to ground: pair source junction, cascode drain junction and Cgd, Rs poly (its wiring is the
* drawn layout's, from extraction, and not counted here)
let c_pair = @m.xctle.xm1.msky130_fd_pr__nfet_01v8_lvt[capbs]
let c_casc = @m.xctle.xm3c.msky130_fd_pr__nfet_01v8[capbd] + @m.xctle.xm3c.msky130_fd_pr__nfet_01v8[cgdo]
* Rs = 2 Ru/7 poly to substrate: 7 units end on each source node, half of each unit's 0.106 fF/um2 over W x (L+2.08)
let c_rs = 7*0.5*1.41*(3.5+2.08)*0.106e-15
let c_fixed_ff = (c_pair + c_casc + c_rs)*1e15
* an off unit switch in series with its unit: drain junction and Cgd of the bank's W=2 switch
let csw = @m.xsw0.msky130_fd_pr__nfet_01v8[capbd] + @m.xsw0.msky130_fd_pr__nfet_01v8[cgdo]
let csw_ff = csw*1e15
let c_pair_ff = c_pair*1e15
let c_casc_ff = c_casc*1e15
echo ru_ohm = $&ru_ohm
echo idd_ma = $&idd_ma
echo ib_ua = $&ib_ua
echo vcm_v = $&vcm_v
echo out_cm_v = $&out_cm_v
echo tail_v = $&tail_v
echo bottom_margin_v = $&bottom_margin_v
echo cascode_margin_v = $&cascode_margin_v
echo r_tail_kohm = $&r_tail_kohm
echo r_tail_over_rs2 = $&r_tail_ratio
echo gm_pair_ms = $&gm_pair_ms
echo x_pair = $&x_pair
echo vgs_pair_v = $&vgs_pair_v
echo c_pair_sb_ff = $&c_pair_ff
echo c_cascode_ff = $&c_casc_ff
echo c_fixed_ff = $&c_fixed_ff
echo c_switch_off_ff = $&csw_ff
set cfix = $&c_fixed_ff
set sw = $&csw
set ru = $&ru_ohm
ac lin 1 1e8 1e8
let cm_ff = imag(-i(vcu))/(2*pi*1e8)*1e15
set cm = $&cm_ff
echo cm_ff = $cm

* CODE SCAN
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
* units on: unit i's gate t[i] high; each must be on exactly when code > i (thermometer decode)
  let half = v(vddc)/2
  let units_on = 0
  let wrong_units = 0
  let i = 0
  while i < 31
    let vt = "xctle.t[$&i]"
    if vt > half
      let units_on = units_on + 1
    end
    if (vt > half) ne (i < $c)
      let wrong_units = wrong_units + 1
    end
    let i = i + 1
  end
  let coff = $sw*(31 - units_on)
  set uo = $&units_on
  set wu = $&wrong_units
  let cside_ff = (25+2*$c)*$cm
  let cpar_ff = $cfix + coff*1e15
  let cpar_pct = 100*cpar_ff/cside_ff
  let zero_ideal_mhz = 1e-6/(pi*2*$ru/7*cside_ff*1e-15)
  set zi = $&zero_ideal_mhz
  set cp = $&cpar_pct
  ac dec 40 1e6 2e10
  let hh = (v(outp)-v(outn))/(v(inp)-v(inn))
  let h = db(hh)
  let dc_gain_db = h[0]
  meas ac g1g find h at=1e9
  let peak_db = g1g - dc_gain_db
  echo code = $c units_on = $uo wrong_units = $wu zero_ideal_mhz = $zi dc_gain_db = $&dc_gain_db peak_db = $&peak_db c_par_pct = $cp
  wrdata ac_code_$c hh
  destroy
end

* OUTER-LEVEL COMPRESSION at code 15: +-400 mV differential DC at the pads (+-800 mV behind 2 x 50 Ohm)
* against the small-signal gain
alterparam code = 15
reset
dc vd -0.8 0.8 0.02
let vo = v(outp)-v(outn)
let g0 = (vo[41]-vo[39])/0.04
let up = (vo[80]-vo[40])/(g0*0.8)
let dn = (vo[40]-vo[0])/(g0*0.8)
let level_ratio = up
if dn lt up
  let level_ratio = dn
end
let out_level_pos_v = vo[80]
let out_level_neg_v = vo[0]
echo out_level_pos_v = $&out_level_pos_v
echo out_level_neg_v = $&out_level_neg_v
echo level_ratio = $&level_ratio
.endc
.end
