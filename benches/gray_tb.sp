gray: all 8 thermometer-slicer states through 1 kOhm, 30 ps edges, flop load
Xg t0 t1 t2 msb lsb vdd vss gray
Vdd vdd 0 {vdd}
Vss vss 0 0
* states (t2 t1 t0), one per ns, edges at k + 0.2 ns:
* 0..8 walk 000 001 011 010 110 111 101 100 000 (one input per step, every state),
* 9..15 thermometer jumps 111 001 011 000 011 111 000 (several inputs at once)
Vt0 st0 0 pwl(0 0 1.2n 0 1.23n {vdd} 3.2n {vdd} 3.23n 0 5.2n 0 5.23n {vdd} 7.2n {vdd} 7.23n 0
+ 9.2n 0 9.23n {vdd} 12.2n {vdd} 12.23n 0 13.2n 0 13.23n {vdd} 15.2n {vdd} 15.23n 0)
Vt1 st1 0 pwl(0 0 2.2n 0 2.23n {vdd} 6.2n {vdd} 6.23n 0 9.2n 0 9.23n {vdd} 10.2n {vdd} 10.23n 0
+ 11.2n 0 11.23n {vdd} 12.2n {vdd} 12.23n 0 13.2n 0 13.23n {vdd} 15.2n {vdd} 15.23n 0)
Vt2 st2 0 pwl(0 0 4.2n 0 4.23n {vdd} 8.2n {vdd} 8.23n 0 9.2n 0 9.23n {vdd} 10.2n {vdd} 10.23n 0
+ 14.2n 0 14.23n {vdd} 15.2n {vdd} 15.23n 0)
* slicer latch output as the driver: 1 kOhm
Rt0 st0 t0 1k
Rt1 st1 t1 1k
Rt2 st2 t2 1k
* load outside the cell: two TSPC flop inputs, 5 fF each; wire Cw1, Cw2 are in the cell
Cm msb 0 10f
Cl lsb 0 10f
.control
tran 0.5p 16n
let v5 = 0.5 * v(vdd)[0]
* truth table: sample each state 0.95 ns after its start
compose emsb values 0 0 1 1 1 1 0 0 0 1 0 1 0 1 1 0
compose elsb values 0 1 1 0 1 0 0 1 0 0 1 1 0 1 0 0
let errors = 0
let k = 0
while k < 16
  let ts = k * 1n + 0.95n
* a failed find would keep the mid-level value below and count as an error
  let vm = v5
  let vl = v5
  meas tran vm find v(msb) at=$&ts
  meas tran vl find v(lsb) at=$&ts
  if (vm > v5) ne emsb[k]
    let errors = errors + 1
  end
  if (vl > v5) ne elsb[k]
    let errors = errors + 1
  end
  if (vm > 0.1 * v(vdd)[0]) & (vm < 0.9 * v(vdd)[0])
    let errors = errors + 1
  end
  if (vl > 0.1 * v(vdd)[0]) & (vl < 0.9 * v(vdd)[0])
    let errors = errors + 1
  end
  let k = k + 1
end
print errors
* delays, input pin 50 % to output 50 %, every transition that changes an output
meas tran d1 trig v(t0) val=$&v5 td=1.1n cross=1 targ v(lsb) val=$&v5 td=1.1n cross=1
meas tran d2 trig v(t1) val=$&v5 td=2.1n cross=1 targ v(msb) val=$&v5 td=2.1n cross=1
meas tran d3 trig v(t0) val=$&v5 td=3.1n cross=1 targ v(lsb) val=$&v5 td=3.1n cross=1
meas tran d4 trig v(t2) val=$&v5 td=4.1n cross=1 targ v(lsb) val=$&v5 td=4.1n cross=1
meas tran d5 trig v(t0) val=$&v5 td=5.1n cross=1 targ v(lsb) val=$&v5 td=5.1n cross=1
meas tran d6 trig v(t1) val=$&v5 td=6.1n cross=1 targ v(msb) val=$&v5 td=6.1n cross=1
meas tran d7 trig v(t0) val=$&v5 td=7.1n cross=1 targ v(lsb) val=$&v5 td=7.1n cross=1
meas tran d8 trig v(t2) val=$&v5 td=8.1n cross=1 targ v(lsb) val=$&v5 td=8.1n cross=1
meas tran d9 trig v(t1) val=$&v5 td=9.1n cross=1 targ v(msb) val=$&v5 td=9.1n cross=1
meas tran d10m trig v(t1) val=$&v5 td=10.1n cross=1 targ v(msb) val=$&v5 td=10.1n cross=1
meas tran d10l trig v(t2) val=$&v5 td=10.1n cross=1 targ v(lsb) val=$&v5 td=10.1n cross=1
meas tran d11 trig v(t1) val=$&v5 td=11.1n cross=1 targ v(msb) val=$&v5 td=11.1n cross=1
meas tran d12m trig v(t1) val=$&v5 td=12.1n cross=1 targ v(msb) val=$&v5 td=12.1n cross=1
meas tran d12l trig v(t0) val=$&v5 td=12.1n cross=1 targ v(lsb) val=$&v5 td=12.1n cross=1
meas tran d13m trig v(t1) val=$&v5 td=13.1n cross=1 targ v(msb) val=$&v5 td=13.1n cross=1
meas tran d13l trig v(t0) val=$&v5 td=13.1n cross=1 targ v(lsb) val=$&v5 td=13.1n cross=1
meas tran d14 trig v(t2) val=$&v5 td=14.1n cross=1 targ v(lsb) val=$&v5 td=14.1n cross=1
meas tran d15 trig v(t1) val=$&v5 td=15.1n cross=1 targ v(msb) val=$&v5 td=15.1n cross=1
let tmsb = vector(8)
let tmsb[0] = d2
let tmsb[1] = d6
let tmsb[2] = d9
let tmsb[3] = d10m
let tmsb[4] = d11
let tmsb[5] = d12m
let tmsb[6] = d13m
let tmsb[7] = d15
let tpd_msb_ps = 1e12 * vecmax(tmsb)
let tlsb = vector(10)
let tlsb[0] = d1
let tlsb[1] = d3
let tlsb[2] = d4
let tlsb[3] = d5
let tlsb[4] = d7
let tlsb[5] = d8
let tlsb[6] = d10l
let tlsb[7] = d12l
let tlsb[8] = d13l
let tlsb[9] = d14
let tpd_lsb_ps = 1e12 * vecmax(tlsb)
let tpd_ps = tpd_lsb_ps
if tpd_msb_ps > tpd_lsb_ps
  let tpd_ps = tpd_msb_ps
end
print tpd_ps tpd_msb_ps tpd_lsb_ps
* lsb glitch when t0 and t2 switch together (000 <-> 111)
meas tran g9 max v(lsb) from=9.1n to=9.9n
meas tran g15 max v(lsb) from=15.1n to=15.9n
let lsb_glitch_v = g9
if g15 > g9
  let lsb_glitch_v = g15
end
print lsb_glitch_v
.endc
.end
