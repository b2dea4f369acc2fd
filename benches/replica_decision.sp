replica_decision: one calibration decision of the replica at code rcode
* One 125 MHz cycle: rst 1..9 ns, chg 9..17 ns, cmpclk rises at 19 ns; cmp read at 33 ns.
* cmp = 1: C1 too small, raise the code. 5-step search: rcode = 16, then +-8, 4, 2, 1 (keep the bit if cmp = 1).
.param rcode=16 tr=50p
Vdd vdd 0 {vdd}
Iib 0 ib 20u
Vr4 r4 0 {vdd*floor(rcode/16)}
Vr3 r3 0 {vdd*(floor(rcode/8)-2*floor(rcode/16))}
Vr2 r2 0 {vdd*(floor(rcode/4)-2*floor(rcode/8))}
Vr1 r1 0 {vdd*(floor(rcode/2)-2*floor(rcode/4))}
Vr0 r0 0 {vdd*(rcode-2*floor(rcode/2))}
Vrst rst_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 9n {vdd} {9n+tr} 0)
Vchg chg_s 0 PWL(0 0 9n 0 {9n+tr} {vdd} 17n {vdd} {17n+tr} 0)
Vclk clk_s 0 PWL(0 0 19n 0 {19n+tr} {vdd} 27n {vdd} {27n+tr} 0)
Rrst rst_s rst 50
Rchg chg_s chg 50
Rclk clk_s cmpclk 50
Ccmp cmp 0 5f
X1 r4 r3 r2 r1 r0 rst chg cmpclk cmp ib vdd 0 replica
* gear: trapezoidal integration rings on the switched current nodes (see doc/failures/replica-trap-ringing.md)
.option method=gear
.control
tran 50p 34n
meas tran vcx find v(x1.vc) at=18.99n
meas tran vrx find v(x1.vr) at=18.99n
meas tran qx find v(cmp) at=33n
let q = 0
if qx > 0.9
  let q = 1
end
let vcm = vcx*1000
let vrm = vrx*1000
echo "vc_mv = $&vcm"
echo "vr_mv = $&vrm"
echo "cmp = $&q"
.endc
.end
