tspc_dff setup, hold and clk-q; tspc_div2 toggle frequency
* setup/hold: the data edge is swept against the third clock edge (2.5 ns at the source) by bisection on the data time,
* for a rising and a falling d; setup = latest d (50 %) before the clk pin edge that is still captured with
* clk-q within 110 % of nominal; hold = earliest d after the edge that leaves q within 30 % of vdd of its old value.
* fmax: a divider pair (the chain) toggled at a few clock frequencies, rises of q counted.

* clock buffer estimate: inverter pair, 2/1 then 4/2 um
.subckt bufinv a y vdd vss wp=2 wn=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends

Vdd vdd 0 {vdd}

* flop under test: 1 GHz clock, 50 ohm, 50 ps edges, then two inverters
Vck cks 0 PULSE(0 {vdd} 475p 50p 50p 450p 1n)
Rck cks ck1 50
Xb1 ck1 ck2 vdd 0 bufinv wp=2 wn=1
Xb2 ck2 clk vdd 0 bufinv wp=4 wn=2
* data: 1 kohm, 30 ps edge; its time and polarity are altered by the control block
Vd ds 0 PWL(0 0 2n 0 2.03n {vdd})
Rd ds d 1k
Xdut d clk q vdd 0 tspc_dff
* load: the next flop's d; two more flops share the clock (a stage-1 clock's fan-out)
Xld q clk ql vdd 0 tspc_dff
Xl1 0 clk l1 vdd 0 tspc_dff
Xl2 0 clk l2 vdd 0 tspc_dff

* divider chain under test: clock through 50 ohm and two inverters, its frequency set by alter (off until then);
* the second divider and an inverter (a clock buffer) load the outputs
Vcd cds 0 PULSE(0 0 0 50p 50p 450p 1n)
Rcd cds cd1 50
Xc1 cd1 cd2 vdd 0 bufinv wp=2 wn=1
Xc2 cd2 ckd vdd 0 bufinv wp=4 wn=2
Xdiv ckd q5 q5b vdd 0 tspc_div2
Xdiv2 q5b q25 q25b vdd 0 tspc_div2
Xlq q5 lq vdd 0 bufinv wp=2 wn=1
Xlqb q5b lqb vdd 0 bufinv wp=2 wn=1

.control
* loop state is kept in shell variables (every tran opens a new plot); sources are changed by alter
tran 2p 3.4n
let vs = v(vdd)[0]
set vs = "$&vs"
meas tran tc when v(clk)=$vs/2 rise=3
set tc = "$&tc"
meas tran tqr when v(q)=$vs/2 rise=1 from=2.4n
let tcq_r = tqr - $tc
alter @vd[pwl] = [ 0 $vs 2n $vs 2.03n 0 ]
tran 2p 3.4n
meas tran tqf when v(q)=$vs/2 fall=1 from=2.4n
let tcq = tqf - $tc
if tcq_r gt tcq
  let tcq = tcq_r
end
set tcq = "$&tcq"
let clk_q_ps = $tcq * 1e12
print clk_q_ps

set setup_worst = -1
set hold_worst = -1
foreach pol 1 0
  if $pol = 1
    set va = 0
    set vb = $vs
  else
    set va = $vs
    set vb = 0
  end
  * setup: lo passes (early data), hi fails (data after the edge)
  set lo = 2.0e-9
  set hi = 2.7e-9
  let gap = $hi - $lo
  while gap gt 2e-12
    let mid = ($lo + $hi) / 2
    let mid2 = mid + 30p
    alter @vd[pwl] = [ 0 $va $&mid $va $&mid2 $vb ]
    set mid = "$&mid"
    tran 2p 3.4n
    let ta = $tc + 1.1 * $tcq
    meas tran qa find v(q) at=$&ta
    meas tran qe find v(q) at=3.38n
    if $pol = 1
      let ok = (qa gt $vs/2) and (qe gt $vs/2)
    else
      let ok = (qa lt $vs/2) and (qe lt $vs/2)
    end
    if ok
      set lo = $mid
    else
      set hi = $mid
    end
    let gap = $hi - $lo
  end
  let t2 = $lo + 30p
  alter @vd[pwl] = [ 0 $va $lo $va $&t2 $vb ]
  tran 2p 3.4n
  meas tran td when v(d)=$vs/2 cross=1
  let su = $tc - td
  if su gt $setup_worst
    set setup_worst = "$&su"
  end
  * hold: lo fails (d before the edge is captured), hi passes (q keeps its old value)
  set lo = 2.3e-9
  set hi = 3.1e-9
  let gap = $hi - $lo
  while gap gt 2e-12
    let mid = ($lo + $hi) / 2
    let mid2 = mid + 30p
    alter @vd[pwl] = [ 0 $va $&mid $va $&mid2 $vb ]
    set mid = "$&mid"
    tran 2p 3.4n
    meas tran qmx max v(q) from=$tc to=3.38n
    meas tran qmn min v(q) from=$tc to=3.38n
    if $pol = 1
      let ok = qmx lt 0.3 * $vs
    else
      let ok = qmn gt 0.7 * $vs
    end
    if ok
      set hi = $mid
    else
      set lo = $mid
    end
    let gap = $hi - $lo
  end
  let t2 = $hi + 30p
  alter @vd[pwl] = [ 0 $va $hi $va $&t2 $vb ]
  tran 2p 3.4n
  meas tran td when v(d)=$vs/2 cross=1
  let ho = td - $tc
  if ho gt $hold_worst
    set hold_worst = "$&ho"
  end
end
let setup_ps = $setup_worst * 1e12
let hold_ps = $hold_worst * 1e12
print setup_ps
print hold_ps

* divider: a frequency passes when q5 rises once per two clock periods and q25 once per four,
* both at full swing, over the last 16 of 40 clock periods
alter @vck[pulse] = [ 0 0 475p 50p 50p 450p 1n ]
set fmax = 0
set going = 1
foreach f 1.0 1.5 2.0 3.0 4.0 5.0 6.0 7.0
  if $going = 1
    let p = 1e-9 / $f
    let tr = p / 8
    if tr gt 50p
      let tr = 50p
    end
    let pw = p / 2 - tr
    alter @vcd[pulse] = [ 0 $vs 0 $&tr $&tr $&pw $&p ]
    let t1 = 40 * p
    set t1 = "$&t1"
    let t0 = 24 * p
    set t0 = "$&t0"
    let ts = p / 40
    tran $&ts $t1
    meas tran mx5 max v(q5) from=$t0 to=$t1
    meas tran mn5 min v(q5) from=$t0 to=$t1
    meas tran mx25 max v(q25) from=$t0 to=$t1
    meas tran mn25 min v(q25) from=$t0 to=$t1
    let full = (mx5 gt 0.9 * $vs) and (mn5 lt 0.1 * $vs) and (mx25 gt 0.9 * $vs) and (mn25 lt 0.1 * $vs)
    let win = (time ge $t0) and (time lt $t1)
    let h5 = (v(q5) gt $vs/2) * win
    let h25 = (v(q25) gt $vs/2) * win
    let n = length(h5)
    let r5 = h5[1,n-1] - h5[0,n-2]
    let r25 = h25[1,n-1] - h25[0,n-2]
    let c5 = mean(r5 gt 0.5) * length(r5)
    let c25 = mean(r25 gt 0.5) * length(r25)
    let pass = full and (c5 ge 7) and (c5 le 9) and (c25 ge 3) and (c25 le 5)
    echo f_ghz $f rises_q5 $&c5 rises_q25 $&c25 full_swing $&full
    if pass
      set fmax = $f
    else
      set going = 0
    end
  end
end
let fmax_ghz = $fmax
print fmax_ghz
.endc
.end
