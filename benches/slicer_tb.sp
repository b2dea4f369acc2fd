slicer: clk-to-q, decision sign, kickback at the other phase's instant, input capacitance and supply current
* Source: the CTLE at rest (term, bias) at its middle code; the input is a differential current into its
* outputs, so the slicers see the CTLE's own output impedance and common mode. Both phases run with their
* DACs (codes 31, 64, 96) and gray cells; gray outputs load 10 fF (two demux flop inputs).
* Clocks: 1 GHz, 50 ps edges, 50 Ohm, through the clock buffers; ck180 half a period later.
* Node levels (mV, phase 0 at k+0.6 ns): 12.5 / -7.5 (middle slicer +-10 mV), 102.5 / -97.5, 402.5 / -397.5.
* X2 (a lone slicer, stiff 1.61 V inputs through an ammeter, 10 mV 250 MHz tone) gives the input capacitance
* averaged over the clock and one slicer's supply current.
Vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd ok ibctle ib0 ib1 ib2 ib3 ib4 ib5 ibcal vdd 0 bias
xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xterm padp padn vcm vdd 0 term
vc4 c4 0 0
vc3 c3 0 {vdd}
vc2 c2 0 {vdd}
vc1 c1 0 {vdd}
vc0 c0 0 {vdd}
xctle padp padn outp outn c4 c3 c2 c1 c0 ibctle vdd 0 ctle
* CTLE outputs to the six slicers' inputs in two groups, about 150 um of met2: 30 fF a side (estimate)
Cwctlep outp 0 30f
Cwctlen outn 0 30f
* differential current into the CTLE outputs (3.6 mA per V at the node, scaled by the op below)
.param ks=3.6m
iinj outn outp pwl(0 0 1.1n 0 1.12n {ks*0.0125} 2.1n {ks*0.0125} 2.12n {ks*-0.0075} 3.1n {ks*-0.0075}
+ 3.12n {ks*0.0125} 4.1n {ks*0.0125} 4.12n {ks*-0.0075} 5.1n {ks*-0.0075} 5.12n {ks*0.1025}
+ 6.1n {ks*0.1025} 6.12n {ks*-0.0975} 7.1n {ks*-0.0975} 7.12n {ks*0.4025} 8.1n {ks*0.4025}
+ 8.12n {ks*-0.3975} 9.1n {ks*-0.3975} 9.12n {ks*0.0125} 14.1n {ks*0.0125} 14.12n {ks*-0.0075})
vck0 ck0s 0 pulse(0 {vdd} 0.6n 50p 50p 450p 1n)
vck1 ck1s 0 pulse(0 {vdd} 1.1n 50p 50p 450p 1n)
rck0 ck0s ck0 50
rck1 ck1s ck1 50
xck0 ck0 ck0b vdd 0 clkbuf
xck1 ck1 ck1b vdd 0 clkbuf
cck0 ck0b 0 30f
cck1 ck1b 0 30f
* codes: t0 31, t1 64, t2 96 (b6 first)
.param h={vdd}
vlo0 lo 0 0
vhi0 hi 0 {vdd}
xph0 outp outn ck0b lo lo hi hi hi hi hi hi lo lo lo lo lo lo hi hi lo lo lo lo lo
+ ib0 ib1 ib2 m0 l0 vdd 0 slicer_phase
xph1 outp outn ck1b lo lo hi hi hi hi hi hi lo lo lo lo lo lo hi hi lo lo lo lo lo
+ ib3 ib4 ib5 m1 l1 vdd 0 slicer_phase
cm0 m0 0 10f
cl0 l0 0 10f
cm1 m1 0 10f
cl1 l1 0 10f
.nodeset v(xph0.q0)=0 v(xph0.q0b)={vdd} v(xph0.q1)=0 v(xph0.q1b)={vdd} v(xph0.q2)=0 v(xph0.q2b)={vdd}
.nodeset v(xph1.q0)=0 v(xph1.q0b)={vdd} v(xph1.q1)=0 v(xph1.q1b)={vdd} v(xph1.q2)=0 v(xph1.q2b)={vdd}
* lone slicer for the input capacitance and supply current
Vdd2 vdd2 0 {vdd}
Vsp sp 0 dc 1.61 sin(1.61 10m 250meg 15n)
Vsn sn 0 dc 1.61
Vmp sp ip 0
Vrp rp 0 1.6110
Vrn rn 0 1.6090
xck2 ck0 ck2b vdd 0 clkbuf
cck2 ck2b 0 30f
X2 ip sn rp rn ck2b q2 qb2 vdd2 0 slicer
Cq2 q2 0 10f
Cqb2 qb2 0 2f
.control
* injection scale: node volts per ampere from an operating point (the node is 0 V at no injection)
alter iinj dc=1e-4
op
let zdiff = (v(outp)-v(outn))/1e-4
print zdiff
let ks = 1/zdiff
alterparam ks = $&ks
reset
tran 5p 24n
let vh = v(vdd)[0] / 2
let node = v(outp) - v(outn)
* clk0 cycles k = 1..8: edge at k+0.6 ns; expected q of the middle slicer after each
compose qexp values 1 0 1 0 1 0 1 0
let sign_ok = 1
let n = 0
foreach k 1 2 3 4 5 6 7 8
  let tw = ($k + 0.4) * 1e-9
  let tq = ($k + 1.5) * 1e-9
  meas tran d$k trig v(ck0b) val=$&vh rise=1 td=$&tw targ v(xph0.q1) val=$&vh cross=1 td=$&tw
  meas tran q$k find v(xph0.q1) at=$&tq
  meas tran n$k find node at=$&tw
  let qbit = q$k gt vh
  if qbit ne qexp[n]
    let sign_ok = 0
  end
  let n = n + 1
end
print sign_ok
* max(a, b) = (a + b + |a - b|) / 2
let t1 = (d1 + d2 + abs(d1 - d2)) / 2
let t2 = (d3 + d4 + abs(d3 - d4)) / 2
let tpd_10mv_ps = (t1 + t2 + abs(t1 - t2)) / 2 * 1e12
let tpd_100mv_ps = (d5 + d6 + abs(d5 - d6)) / 2 * 1e12
let tpd_400mv_min_ps = (d7 + d8 - abs(d7 - d8)) / 2 * 1e12
print tpd_10mv_ps tpd_100mv_ps tpd_400mv_min_ps
* kickback at the other phase's instants: the node at the ck1b crossings from 10 to 14 ns (phase 0 deciding
* 10 mV above its middle threshold) against the 12.5 mV that the injection holds it at
let kick_mv = 0
foreach k 10 11 12 13
  let tw = $k * 1e-9
  meas tran tk when v(ck1b)=$&vh rise=1 td=$&tw
  meas tran kn find node at=tk
  let kk = abs(kn - 0.0125) * 1e3
  if kk > kick_mv
    let kick_mv = kk
  end
end
print kick_mv
* lone slicer: input capacitance from the 250 MHz fundamental, supply current over ten cycles
meas tran iavg avg i(vdd2) from=2n to=12n
let i_ua = -iavg * 1e6
let w = 2 * pi * 250e6
let m = (time ge 16e-9) * (time lt 24e-9)
let vx = (v(ip) - 1.61) * m
let ix = i(vmp) * m
let a = integ(vx * cos(w * time))
let b = integ(vx * sin(w * time))
let c = integ(ix * cos(w * time))
let d = integ(ix * sin(w * time))
let na = length(a) - 1
let cin_ff = (c[na] * b[na] - d[na] * a[na]) / (a[na] ^ 2 + b[na] ^ 2) / w * 1e15
print i_ua cin_ff
.endc
.end
