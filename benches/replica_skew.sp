replica_skew: one calibration decision at code 16 with rst's release moved against chg's rise (design review R6-5)
* One 125 MHz cycle: rst from 1 ns, released at 9 ns + skew; chg 9..17 ns; cmpclk rises at 19 ns; Vc read 10 ps
* before cmpclk (after plate A has met C1), cmp at 33 ns. skew > 0: rst late (chg meets a closed discharge switch);
* skew < 0: rst early (the replica idles between them). Prints Vc at each skew and its change against skew 0 in per
* cent: the charge on C1, which moves the calibrated zero by as much. 50 ps edges behind 50 Ohm, as from the logic.
.param rcode=16 tr=50p skew=0
Vdd vdd 0 {vdd}
Iib 0 ib 20u
Vr4 r4 0 {vdd*floor(rcode/16)}
Vr3 r3 0 {vdd*(floor(rcode/8)-2*floor(rcode/16))}
Vr2 r2 0 {vdd*(floor(rcode/4)-2*floor(rcode/8))}
Vr1 r1 0 {vdd*(floor(rcode/2)-2*floor(rcode/4))}
Vr0 r0 0 {vdd*(rcode-2*floor(rcode/2))}
Vrst rst_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} {9n+skew} {vdd} {9n+skew+tr} 0)
Vchg chg_s 0 PWL(0 0 9n 0 {9n+tr} {vdd} 17n {vdd} {17n+tr} 0)
Vclk clk_s 0 PWL(0 0 19n 0 {19n+tr} {vdd} 27n {vdd} {27n+tr} 0)
Rrst rst_s rst 50
Rchg chg_s chg 50
Rclk clk_s cmpclk 50
Ccmp cmp 0 5f
X1 r4 r3 r2 r1 r0 rst chg cmpclk cmp ib vdd 0 replica
* gear: trapezoidal integration rings on the switched current nodes
.option method=gear
.control
let vc0 = 0
foreach s 0 -3n -2n -1n -0.5n -0.2n 0.2n 0.5n 1n 2n 3n
  alterparam skew = $s
  reset
  tran 10p 34n
  meas tran vcx find v(x1.vc) at=18.99n
  meas tran qx find v(cmp) at=33n
  if vc0 = 0
    let vc0 = vcx
  end
  let vcm = vcx*1000
  let shift = 100*(vcx/vc0-1)
  let q = 0
  if qx > 0.9
    let q = 1
  end
  echo "skew = $s vc_mv = $&vcm shift_pct = $&shift cmp = $&q"
  destroy all
end
.endc
.end
