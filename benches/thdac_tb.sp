thdac bench: every code 0..127, step, reach, common mode, supply, kickback, settling
* ib: ideal 10 uA source (bench only); the bias block supplies V_BG/R_x later.
* Tracking check: ib = V_BG/R_x with an ideal flat V_BG = 1.2 V and R_x = 111 Ru,
* built as 1.2 V/111 across one Ru and copied by an ideal F source (bench only).
* Load: one slicer's reference input, 10 fF per side (ideal, estimate).
* Code: one DC source swept 0..127; ideal B sources turn it into 0/vdd bit levels.

Vdd vdd 0 {vdd}
Vss vss 0 0
* settling: code 64 -> 63 (every bit toggles) at 1 us, 100 ps edges
Vcode code 0 dc 64 pulse(64 63 1u 100p 100p 10u 20u)
Bb6 b6 0 V = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Bb5 b5 0 V = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bb4 b4 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bb3 b3 0 V = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bb2 b2 0 V = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bb1 b1 0 V = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bb0 b0 0 V = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))

Iib 0 ib dc 10u
Vbgx xbg 0 dc 0
XRx xbg 0 vss sky130_fd_pr__res_high_po W=1.41 L=3.5 mult=1 m=1
Ftrk ib 0 Vbgx 1

Xdac b6 b5 b4 b3 b2 b1 b0 refp refn ib vdd vss thdac
Clp refp vss 10f
Cln refn vss 10f
* slicer kickback: 20 fC drawn from refp in 50 ps at 20 ns
Ikick refp vss pulse(0 0.4m 20n 10p 10p 40p 1)

.control
op
let cm_v = (v(refp) + v(refn))/2
let idd_ua = -i(vdd)*1e6
let vib_v = v(ib)
let vtail_v = v(xdac.t6)
print cm_v idd_ua vib_v vtail_v

dc vcode 0 127 1
let vd = (v(refp) - v(refn))*1e3
let dd = vd[1,127] - vd[0,126]
let step_mv = (vd[127] - vd[0])/127
let step_min_mv = vecmin(dd)
let step_max_mv = vecmax(dd)
let v_code0_mv = vd[0]
let v_code127_mv = vd[127]
let inl = vd - (vd[0] + step_mv*v(code))
let inl_lsb = vecmax(abs(inl))/step_mv
print step_mv step_min_mv step_max_mv v_code0_mv v_code127_mv inl_lsb

tran 1n 3u 0 2n
let vdt = v(refp) - v(refn)
meas tran vp0 find v(refp) at=19n
meas tran vpmin min v(refp) from=19n to=200n
let kick_mv = (vp0 - vpmin)*1e3
meas tran vdfin find vdt at=3u
let err = abs(vdt - vdfin)
meas tran tsettle when err=0.4m cross=last
let settle_ns = (tsettle - 1u)*1e9
print kick_mv settle_ns

foreach t -40 27 125
  set temp = $t
  dc vcode 0 127 1
  let vd = (v(refp) - v(refn))*1e3
  let stp = (vd[127] - vd[0])/127
  let dd = vd[1,127] - vd[0,126]
  let smin = vecmin(dd)
  if $t < 0
    set tn = m40
  else
    set tn = $t
  end
  echo step_mv_t$tn = $&stp
  echo step_min_mv_t$tn = $&smin
end

alter iib dc = 0
alter vbgx dc = 0.0108108
foreach t -40 27 125
  set temp = $t
  dc vcode 0 127 1
  let vd = (v(refp) - v(refn))*1e3
  let stp = (vd[127] - vd[0])/127
  let cmt = (v(refp)[64] + v(refn)[64])/2
  if $t < 0
    set tn = m40
  else
    set tn = $t
  end
  echo step_trk_mv_t$tn = $&stp
  echo cm_trk_v_t$tn = $&cmt
end
.endc
.end
