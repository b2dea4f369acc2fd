thdac bench: every code 0..127, step, reach, monotonicity, common mode, supply, kickback, settling
* ib from the bias block (V_BG/R_x); the other bias outputs into diode loads.
* Load: one slicer's reference input, 10 fF per side (estimate).
* Code: one DC source swept 0..127; ideal B sources turn it into 0/vdd bit levels (the logic's outputs).

Vdd vdd 0 {vdd}
Vss vss 0 0
vpd pd 0 0
xbias pd ok ibctle ib ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd vss bias
xlc ibctle ibctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl1 ibd1 ibd1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl2 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl3 ibd3 ibd3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl4 ibd4 ibd4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl5 ibd5 ibd5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
* settling: code 64 -> 63 (every bit toggles) at 1 us, 100 ps edges
Vcode code 0 dc 64 pulse(64 63 1u 100p 100p 10u 20u)
Bb6 b6 0 V = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Bb5 b5 0 V = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bb4 b4 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bb3 b3 0 V = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bb2 b2 0 V = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bb1 b1 0 V = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bb0 b0 0 V = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))

Vmd vdd vddd 0
Xdac b6 b5 b4 b3 b2 b1 b0 refp refn ib vddd vss thdac
Clp refp vss 10f
Cln refn vss 10f
* slicer kickback: 20 fC drawn from refp in 50 ps at 20 ns
Ikick refp vss pulse(0 0.4m 20n 10p 10p 40p 1)

.control
op
let cm_v = (v(refp) + v(refn))/2
let cm_drop_mv = 1000*(v(vdd) - cm_v)
let idd_ua = i(vmd)*1e6
print cm_v cm_drop_mv idd_ua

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
let cm = (v(refp) + v(refn))/2
let cm_span_mv = (vecmax(cm) - vecmin(cm))*1e3
print step_mv step_min_mv step_max_mv v_code0_mv v_code127_mv inl_lsb cm_span_mv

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
.endc
.end
