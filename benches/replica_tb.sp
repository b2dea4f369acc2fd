replica_tb: replica RC calibration cell, code scan, known answers, supply current
* Cycle n (start 0 or 40 ns): rst 1..9 ns, chg from 9 ns for n periods (0 = held low), cmpclk 2 ns after chg falls, high 8 ns.
* Logic drives rst, chg, cmpclk from flip-flops: 50 ps edges behind 50 Ohm. Code bits r4..r0 from DC sources.
.param code=12 na=1 nb=1 tr=50p
* chg widths: na, nb periods of 8 ns (0 = held low)
.param wa={8n*max(na,1)} wb={8n*max(nb,1)} ta={9n+wa+2n} tb={49n+wb+2n}
.param ha={na>0 ? vdd : 0} hb={nb>0 ? vdd : 0}

Vdd vdd 0 {vdd}
Iib 0 ib 20u
Vr4 r4 0 {vdd*floor(code/16)}
Vr3 r3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vr2 r2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vr1 r1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vr0 r0 0 {vdd*(code-2*floor(code/2))}
Vrst rst_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 9n {vdd} {9n+tr} 0 41n 0 {41n+tr} {vdd} 49n {vdd} {49n+tr} 0)
Vchg chg_s 0 PWL(0 0 9n 0 {9n+tr} {ha} {9n+wa} {ha} {9n+wa+tr} 0
+ 49n 0 {49n+tr} {hb} {49n+wb} {hb} {49n+wb+tr} 0)
Vclk clk_s 0 PWL(0 0 {ta} 0 {ta+tr} {vdd} {ta+8n} {vdd} {ta+8n+tr} 0 {tb} 0 {tb+tr} {vdd} {tb+8n} {vdd} {tb+8n+tr} 0)
Rrst rst_s rst 50
Rchg chg_s chg 50
Rclk clk_s cmpclk 50
* cmp load: one flip-flop input and 20 um of wire
Ccmp cmp 0 5f
X1 r4 r3 r2 r1 r0 rst chg cmpclk cmp ib vdd 0 replica

* gear: trapezoidal integration rings on the switched current nodes (see doc/failures/replica-trap-ringing.md)
.option method=gear
.control
* (1) code scan, one cycle each
let bal = -1
let last = -1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  alterparam na = 1
  alterparam nb = 1
  reset
  tran 50p 34n
  meas tran vcx find v(x1.vc) at=18.99n
  meas tran vrx find v(x1.vr) at=18.99n
  meas tran qx find v(cmp) at=33n
  let vcm = vcx*1000
  let vrm = vrx*1000
  let q = 0
  if qx > 0.9
    let q = 1
  end
  echo "code = $c vc_mv = $&vcm vr_mv = $&vrm cmp = $&q"
  if (q < 0.5) & (last > 0.5) & (bal < 0)
    let bal = $c
  end
  let last = q
  destroy all
end
echo "balance_code = $&bal"
* (2) known answers at the balance code: chg 2 periods then held low, and the reverse order
alterparam code = $&bal
alterparam na = 2
alterparam nb = 0
reset
tran 50p 80n
meas tran k2 find v(cmp) at=38n
meas tran k0 find v(cmp) at=78n
meas tran vc2 find v(x1.vc) at=26.99n
meas tran vc0 find v(x1.vc) at=58.99n
let q2 = 0
if k2 > 0.9
  let q2 = 1
end
let q0 = 0
if k0 > 0.9
  let q0 = 1
end
let vc2m = vc2*1000
let vc0m = vc0*1000
echo "cmp_chg2 = $&q2 vc_chg2_mv = $&vc2m"
echo "cmp_chg0 = $&q0 vc_chg0_mv = $&vc0m"
destroy all
alterparam na = 0
alterparam nb = 2
reset
tran 50p 80n
meas tran k0b find v(cmp) at=38n
meas tran k2b find v(cmp) at=78n
let q0b = 0
if k0b > 0.9
  let q0b = 1
end
let q2b = 0
if k2b > 0.9
  let q2b = 1
end
echo "cmp_chg0_first = $&q0b"
echo "cmp_chg2_second = $&q2b"
destroy all
* (3) supply current over the second of two normal cycles (4 periods, 41..73 ns)
alterparam na = 1
alterparam nb = 1
reset
tran 50p 80n
meas tran iavg avg i(vdd) from=41n to=73n
meas tran vddv find v(vdd) at=41n
let p = -iavg*vddv*1000
let ima = -iavg*1e6
echo "i_ua = $&ima"
echo "p_mw = $&p"
destroy all
* (4) comparator offset: the chg width where cmp flips at the balance code (bisection, 10 steps)
let lo = 7n
let hi = 9n
let k = 0
while k < 10
  let mid = (lo+hi)/2
  alterparam wa = $&mid
  reset
  tran 50p 34n
  meas tran qm find v(cmp) at=33n
  if qm > 0.9
    let hi = mid
  else
    let lo = mid
  end
  let k = k+1
  destroy all
end
let mid = (lo+hi)/2
alterparam wa = $&mid
reset
tran 50p 34n
let tm = mid+10.99e-9
meas tran vcf find v(x1.vc) at=$&tm
meas tran vrf find v(x1.vr) at=$&tm
let off = (vcf-vrf)*1000
let twn = mid*1e9
echo "t_flip_ns = $&twn"
echo "offset_mv = $&off"
.endc
.end
