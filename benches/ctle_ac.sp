ctle: ac response, zero fit, bias point and compression over the code
* Ideal differential source at 1.0 V common mode, 50 Ohm per side.
* Load per side: six slicer inputs estimated at 15 fF each (ideal 90 fF).
.param code=12 vd=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Ib vbias ib 100u
Vcm cm 0 1.0
Vd d 0 dc {vd} ac 1
Ep ap cm d 0 0.5
En an cm d 0 -0.5
Rp ap inp 50
Rn an inn 50
Vc4 c4 0 {b4*vdd}
Vc3 c3 0 {b3*vdd}
Vc2 c2 0 {b2*vdd}
Vc1 c1 0 {b1*vdd}
Vc0 c0 0 {b0*vdd}
Xctle inp inn outp outn c4 c3 c2 c1 c0 ib vdd 0 ctle
Clp outp 0 90f
Cln outn 0 90f

* one unit resistor and one unit capacitor, to state Ru and Cm at this corner
Vru ru 0 1
XRu ru 0 0 sky130_fd_pr__res_high_po W=1.41 L=3.5 mult=1 m=1
Vcu cu 0 dc 0 ac 1
XCu cu 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

.control
set best_code = -1
set best_err = 1e9
set best_zero = 0
set best_pk = 0
set zero_c0 = 0
set zero_c31 = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
  let ru_ohm = 1/(-i(vru))
  let idd_ma = -i(vdd)*1e3
  let out_cm_v = (v(outp)+v(outn))/2
  let vsrc_v = (v(xctle.sp)+v(xctle.sn))/2
  * source node p, to ground: pair source junction and source-body, tail drain, off switches, Rs poly, wire
  let cpair = @m.xctle.xm1.msky130_fd_pr__nfet_01v8[capbs] - @m.xctle.xm1.msky130_fd_pr__nfet_01v8[csb]
  let cgs_pair = @m.xctle.xm1.msky130_fd_pr__nfet_01v8[cgso] - @m.xctle.xm1.msky130_fd_pr__nfet_01v8[csg]
  let ctail = @m.xctle.xm3.msky130_fd_pr__nfet_01v8[capbd] + @m.xctle.xm3.msky130_fd_pr__nfet_01v8[cgdo] + @m.xctle.xm3.msky130_fd_pr__nfet_01v8[cdd]
  let csw0 = @m.xctle.xm6.msky130_fd_pr__nfet_01v8[capbd] + @m.xctle.xm6.msky130_fd_pr__nfet_01v8[cgdo] + @m.xctle.xm6.msky130_fd_pr__nfet_01v8[cdd]
  let csw1 = @m.xctle.xm7.msky130_fd_pr__nfet_01v8[capbd] + @m.xctle.xm7.msky130_fd_pr__nfet_01v8[cgdo] + @m.xctle.xm7.msky130_fd_pr__nfet_01v8[cdd]
  let csw2 = @m.xctle.xm8.msky130_fd_pr__nfet_01v8[capbd] + @m.xctle.xm8.msky130_fd_pr__nfet_01v8[cgdo] + @m.xctle.xm8.msky130_fd_pr__nfet_01v8[cdd]
  let csw3 = @m.xctle.xm9.msky130_fd_pr__nfet_01v8[capbd] + @m.xctle.xm9.msky130_fd_pr__nfet_01v8[cgdo] + @m.xctle.xm9.msky130_fd_pr__nfet_01v8[cdd]
  let csw4 = @m.xctle.xm10.msky130_fd_pr__nfet_01v8[capbd] + @m.xctle.xm10.msky130_fd_pr__nfet_01v8[cgdo] + @m.xctle.xm10.msky130_fd_pr__nfet_01v8[cdd]
  let coff = csw0*(v(c0) lt 0.9) + csw1*(v(c1) lt 0.9) + csw2*(v(c2) lt 0.9) + csw3*(v(c3) lt 0.9) + csw4*(v(c4) lt 0.9)
  * Rs poly to substrate: 4 units, half of each unit's 0.106 fF/um2 over W x (L+2.08) per end
  let crs = 4*0.5*1.41*(3.5+2.08)*0.106e-15
  let cw = 20e-15
  let csrc = (cpair + ctail + coff + crs + cw)*1e15
  let cpair = cpair*1e15
  let ctail = ctail*1e15
  let coff = coff*1e15
  let cgs_pair = cgs_pair*1e15
  set ru = $&ru_ohm
  set idd = $&idd_ma
  set ocm = $&out_cm_v
  set scm = $&vsrc_v
  set csrc = $&csrc
  set cpair = $&cpair
  set ctail = $&ctail
  set coff = $&coff
  set cgs = $&cgs_pair
  ac lin 1 1e8 1e8
  let cm_ff = imag(-i(vcu))/(2*pi*1e8)*1e15
  let cside_ff = (50+2*$c)*cm_ff
  let zero_ideal_mhz = 1e-6/(pi*$ru/4*cside_ff*1e-15)
  let c_src_pct = 100*$csrc/cside_ff
  set cm = $&cm_ff
  set cside = $&cside_ff
  set zideal = $&zero_ideal_mhz
  set cpct = $&c_src_pct
  ac dec 40 1e6 2e10
  let h = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let dc_gain_db = h[0]
  meas ac g1g find h at=1e9
  let peak_db = g1g - dc_gain_db
  let hmax = vecmax(h)
  let f_peak_ghz = vecmax(real(frequency)*(h ge hmax-1e-9))/1e9
  set gdc = $&dc_gain_db
  set pk = $&peak_db
  set fpk = $&f_peak_ghz
  ac dec 20 1e7 3e9
  let hh = (v(outp)-v(outn))/(v(inp)-v(inn))
  * zero_mhz: one-zero, two-pole fit H = K(1+s b1)/(1+a1 s+a2 s^2) from 10 MHz to 3 GHz, linear least squares (Levy), s in 1/ns
  let wfit = 2*pi*real(frequency)/1e9
  let hr = real(hh)
  let hi = imag(hh)
  let w2 = wfit*wfit
  let sw2 = mean(w2)
  let p1 = wfit*hi
  let p2 = w2*hr
  let u1 = p1 - mean(p1)
  let u2 = p2 - mean(p2)
  let r1 = hr - mean(hr)
  let q1 = -wfit*hr
  let q2 = w2*hi
  let v1 = q1 - wfit*mean(wfit*q1)/sw2
  let v2 = q2 - wfit*mean(wfit*q2)/sw2
  let t2 = hi - wfit*mean(wfit*hi)/sw2
  let m11 = mean(u1*u1) + mean(v1*v1)
  let m12 = mean(u1*u2) + mean(v1*v2)
  let m22 = mean(u2*u2) + mean(v2*v2)
  let y1 = mean(u1*r1) + mean(v1*t2)
  let y2 = mean(u2*r1) + mean(v2*t2)
  let det = m11*m22 - m12*m12
  let a1 = (y1*m22 - y2*m12)/det
  let a2 = (m11*y2 - m12*y1)/det
  let kk = mean(hr) - a1*mean(p1) - a2*mean(p2)
  let cc = (mean(wfit*hi) - a1*mean(wfit*q1) - a2*mean(wfit*q2))/sw2
  let zero_mhz = 1e3*kk/(2*pi*cc)
  let disc = a1*a1 - 4*a2
  if disc gt 0
    let fp1_ghz = (a1 - sqrt(disc))/(2*a2)/(2*pi)
    let fp2_ghz = (a1 + sqrt(disc))/(2*a2)/(2*pi)
  else
    let fp1_ghz = 1/(2*pi*sqrt(a2))
    let fp2_ghz = fp1_ghz
  end
  let err = abs(zero_mhz - 298.4)
  if err lt $best_err
    set best_err = $&err
    set best_code = $c
    set best_zero = $&zero_mhz
    set best_pk = $pk
  end
  if $c = 0
    set zero_c0 = $&zero_mhz
  end
  if $c = 31
    set zero_c31 = $&zero_mhz
  end
  echo code = $c zero_fit_mhz = $&zero_mhz zero_ideal_mhz = $zideal
  if ($c = 0) | ($c = 12) | ($c = 13) | ($c = 31)
    echo dc_gain_db_c$c = $gdc
    echo peak_db_c$c = $pk
    echo f_peak_ghz_c$c = $fpk
    echo zero_mhz_c$c = $&zero_mhz
    echo fp1_ghz_c$c = $&fp1_ghz
    echo fp2_ghz_c$c = $&fp2_ghz
    echo idd_ma_c$c = $idd
    echo out_cm_v_c$c = $ocm
    echo src_cm_v_c$c = $scm
    echo c_src_ff_c$c = $csrc
    echo c_src_pct_c$c = $cpct
    echo c_tail_ff_c$c = $ctail
    echo c_pair_sb_ff_c$c = $cpair
    echo c_off_sw_ff_c$c = $coff
    echo c_gs_pair_ff_c$c = $cgs
    echo cside_ff_c$c = $cside
    set g_dc = $gdc
  end
end
echo ru_ohm = $ru
echo cm_ff = $cm
echo balance_code = $best_code
echo balance_zero_mhz = $best_zero
echo balance_peak_db = $best_pk
echo zero_code0_mhz = $zero_c0
echo zero_code31_mhz = $zero_c31
let range = $zero_c0/$zero_c31
echo zero_range = $&range

* outer-level compression: +-360 mV differential DC input against the small-signal DC gain
alterparam code = 12
reset
op
dc vd -0.36 0.36 0.36
let vo = v(outp)-v(outn)
let up = abs(vo[2]-vo[1])/(10^($g_dc/20)*0.36)
let dn = abs(vo[1]-vo[0])/(10^($g_dc/20)*0.36)
let level_ratio = up
if dn lt up
  let level_ratio = dn
end
let out_level_pos_v = vo[2]
let out_level_neg_v = vo[0]
echo out_level_pos_v = $&out_level_pos_v
echo out_level_neg_v = $&out_level_neg_v
echo level_ratio = $&level_ratio
.endc
.end
