slicer: clk-to-q, decision sign, input capacitance, kickback and supply current at 1 GHz
* Slicer inputs at the CTLE output: 1.40 V common mode through 200 Ohm per side, loaded by
* six slicers (three on ck0 with the DUT X1, three on ck180), as in the lane.
* Each slicer's q drives one gray input and wire (10 fF), qb a 2 fF stub.
* Reference pins through 2 kOhm and 200 fF to vss per side (DAC output estimate).
.param vcmi=1.40 vcmr=1.40
Vdd vdd 0 {vdd}
Vddx1 vdd vdd1 0
* differential input (V): +-10 mV, +-100 mV, then 170/150 mV against +160 mV, +-400 mV overdrive,
* then +100 mV held for the input capacitance run; steps at k+0.1 ns, clk0 edges at k+0.5 ns
Vdif vdif 0 pwl(0 -0.01 2.1n -0.01 2.12n 0.01 3.1n 0.01 3.12n -0.01 4.1n -0.01 4.12n 0.01
+ 5.1n 0.01 5.12n -0.1 6.1n -0.1 6.12n 0.1 7.1n 0.1 7.12n -0.1 13.1n -0.1 13.12n 0.17
+ 14.1n 0.17 14.12n 0.15 15.1n 0.15 15.12n 0.17 16.1n 0.17 16.12n -0.24 22.1n -0.24 22.12n 0.24
+ 23.1n 0.24 23.12n -0.17 24.1n -0.17 24.12n -0.15 25.1n -0.15 25.12n 0.1)
* DUT reference refp - refn (V): 0, +160 mV from 8.1 ns, -160 mV from 17.1 ns
Vref vref 0 pwl(0 0 8.1n 0 8.12n 0.16 17.1n 0.16 17.12n -0.16)
Bsp spb 0 V = {vcmi} + v(vdif) / 2
Bsn sn 0 V = {vcmi} - v(vdif) / 2
* 10 mV, 250 MHz test tone on inp for the input capacitance, from 27 ns
Vsin sp spb sin(0 10m 250meg 27n)
Rsp sp ip 200
Rsn sn in 200
* DUT input current meters
Vmp ip i1p 0
Vmn in i1n 0
* clocks: 1 GHz, 50 ps edges, 50 Ohm (clock buffer output estimate); ck180 half a period later
Vck0 ck0 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Vck1 ck1 0 pulse(0 {vdd} 1.0n 50p 50p 450p 1n)
Rck0 ck0 c0 50
Rck1 ck1 c1 50
* DUT reference network
Brp rpb 0 V = {vcmr} + v(vref) / 2
Brn rnb 0 V = {vcmr} - v(vref) / 2
Rrp rpb r1p 2k
Rrn rnb r1n 2k
Crp r1p 0 200f
Crn r1n 0 200f
X1 i1p i1n r1p r1n c0 q1 qb1 vdd1 0 slicer
Cq1 q1 0 10f
Cqb1 qb1 0 2f
* the other five slicers: thresholds -160, +160 (ck0) and -160, 0, +160 mV (ck180)
.subckt refnet rp rn vd=0 vcm=1.4
Vp pb 0 {vcm + vd / 2}
Vn nb 0 {vcm - vd / 2}
Rp pb rp 2k
Rn nb rn 2k
Cp rp 0 200f
Cn rn 0 200f
.ends
Xr2 r2p r2n refnet vd=-0.16 vcm={vcmr}
Xr3 r3p r3n refnet vd=0.16 vcm={vcmr}
Xr4 r4p r4n refnet vd=-0.16 vcm={vcmr}
Xr5 r5p r5n refnet vd=0 vcm={vcmr}
Xr6 r6p r6n refnet vd=0.16 vcm={vcmr}
X2 ip in r2p r2n c0 q2 qb2 vdd 0 slicer
X3 ip in r3p r3n c0 q3 qb3 vdd 0 slicer
X4 ip in r4p r4n c1 q4 qb4 vdd 0 slicer
X5 ip in r5p r5n c1 q5 qb5 vdd 0 slicer
X6 ip in r6p r6n c1 q6 qb6 vdd 0 slicer
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cqb2 qb2 0 2f
Cqb3 qb3 0 2f
Cqb4 qb4 0 2f
Cqb5 qb5 0 2f
Cqb6 qb6 0 2f
.control
tran 2p 36n
let vh = v(vdd)[0] / 2
* clk0 cycles k: edge at k+0.5 ns; expected q after each
compose qexp values 1 0 1 0 1 0 1 0 1 0 1 0 1
let sign_ok = 1
let n = 0
foreach k 2 3 4 5 6 7 13 14 15 16 22 23 24
  let tw = ($k + 0.3) * 1e-9
  let tq = ($k + 1.4) * 1e-9
  meas tran d$k trig v(c0) val=$&vh rise=1 td=$&tw targ v(q1) val=$&vh cross=1 td=$&tw
  meas tran q$k find v(q1) at=$&tq
  let qbit = q$k gt vh
  if qbit ne qexp[n]
    let sign_ok = 0
  end
  let n = n + 1
end
let q_pos10 = q4 gt vh
let q_neg10 = q3 gt vh
let q_ref170 = q15 gt vh
let q_ref150 = q14 gt vh
print q_pos10
print q_neg10
print q_ref170
print q_ref150
print sign_ok
* max(a, b) = (a + b + |a - b|) / 2
let t10 = (d2 + d3 + abs(d2 - d3)) / 2
let tpd_10mv_ps = (t10 + d4 + abs(t10 - d4)) / 2 * 1e12
print tpd_10mv_ps
let t100 = (d5 + d6 + abs(d5 - d6)) / 2
let tpd_100mv_ps = (t100 + d7 + abs(t100 - d7)) / 2 * 1e12
print tpd_100mv_ps
let tr1 = (d13 + d14 + abs(d13 - d14)) / 2
let tr2 = (d15 + d23 + abs(d15 - d23)) / 2
let tr3 = (tr1 + tr2 + abs(tr1 - tr2)) / 2
let tpd_ref_10mv_ps = (tr3 + d24 + abs(tr3 - d24)) / 2 * 1e12
print tpd_ref_10mv_ps
let tpd_400mv_ps = (d16 + d22 - abs(d16 - d22)) / 2 * 1e12
let m100 = (d5 + d6 - abs(d5 - d6)) / 2
let m100 = (m100 + d7 - abs(m100 - d7)) / 2 * 1e12
let tpd_min_ps = (m100 + tpd_400mv_ps - abs(m100 - tpd_400mv_ps)) / 2
print tpd_400mv_ps
print tpd_min_ps
* kickback: differential input disturbance against the source in the 30 ps after each ck180 edge,
* all six slicers running (kick_total_mv: the ck180 slicers' own kick included)
let kd = (v(ip) - v(in)) - (v(sp) - v(sn))
let kc = (v(ip) + v(in) - v(sp) - v(sn)) / 2
let ph = time - 1.025e-9 - floor((time - 1.025e-9) / 1e-9) * 1e-9
let win = (ph lt 30e-12) * (time gt 1.9e-9) * (time lt 25e-9)
let kick_total_mv = vecmax(abs(kd) * win) * 1e3
let kick_cm_mv = vecmax(abs(kc) * win) * 1e3
* peak anywhere in the cycle, 300 ps clear of each input step (steps at k+0.1 ns)
let ps = time - 0.1e-9 - floor((time - 0.1e-9) / 1e-9) * 1e-9
let kick_peak_mv = vecmax(abs(kd) * (ps ge 300e-12) * (time gt 1.9e-9) * (time lt 25e-9)) * 1e3
* supply current of the DUT over ten cycles
meas tran iavg avg i(vddx1) from=2n to=12n
let i_ua = iavg * 1e6
print i_ua
* input capacitance at inp: 250 MHz fundamental of the pin current against the pin voltage
let w = 2 * pi * 250e6
let m = (time ge 28e-9) * (time lt 36e-9)
let vx = (v(ip) - v(spb)) * m
let ix = i(vmp) * m
let a = integ(vx * cos(w * time))
let b = integ(vx * sin(w * time))
let c = integ(ix * cos(w * time))
let d = integ(ix * sin(w * time))
let na = length(a) - 1
let cin_ff = (c[na] * b[na] - d[na] * a[na]) / (a[na] ^ 2 + b[na] ^ 2) / w * 1e15
print cin_ff
print kick_total_mv kick_cm_mv kick_peak_mv
* kickback of the ck0 phase alone at the ck180 instants: ck180 slicers held in reset as load
alter @vck1[pulse] = [ 0 0 1n 50p 50p 450p 1n ]
tran 2p 8n
let kd2 = (v(ip) - v(in)) - (v(sp) - v(sn))
let ph2 = time - 1.025e-9 - floor((time - 1.025e-9) / 1e-9) * 1e-9
let win2 = (ph2 lt 30e-12) * (time gt 1.9e-9)
let kick_mv = vecmax(abs(kd2) * win2) * 1e3
print kick_mv
.endc
.end
