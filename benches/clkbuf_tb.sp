clkbuf: 1 GHz clock through 50 Ohm, 50 ps edges, slicer and flop load
Xbuf ckin ckout vdd vss clkbuf
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock source: 0 to vdd, 50 ps 0-100 % edges, 50 % duty, 50 Ohm
Vck cks 0 pulse(0 {vdd} 200p 50p 50p 450p 1n)
Rck cks ckin 50
* load outside the cell: 3 slicer clock inputs (27 fF each with clk low, ac at tt) + demux/divider flops (30 fF); wire Cw1 is in the cell
Cload ckout 0 110f
.control
tran 0.5p 6n
let v1 = 0.1 * v(vdd)[0]
let v5 = 0.5 * v(vdd)[0]
let v9 = 0.9 * v(vdd)[0]
meas tran tr trig v(ckout) val=$&v1 rise=4 targ v(ckout) val=$&v9 rise=4
meas tran tf trig v(ckout) val=$&v9 fall=4 targ v(ckout) val=$&v1 fall=4
meas tran tup trig v(ckout) val=$&v5 rise=4 targ v(ckout) val=$&v5 fall=4
meas tran tper trig v(ckout) val=$&v5 rise=4 targ v(ckout) val=$&v5 rise=5
meas tran dr trig v(ckin) val=$&v5 rise=4 targ v(ckout) val=$&v5 rise=4
meas tran df trig v(ckin) val=$&v5 fall=4 targ v(ckout) val=$&v5 fall=4
meas tran iavg avg i(vdd) from=3.2n to=5.2n
let tr_ps = tr * 1e12
let tf_ps = tf * 1e12
let duty_pct = 100 * tup / tper
let delay_ps = 1e12 * (dr + df) / 2
let delay_rise_ps = dr * 1e12
let delay_fall_ps = df * 1e12
let i_ua = -iavg * 1e6
print tr_ps tf_ps duty_pct delay_ps delay_rise_ps delay_fall_ps i_ua
.endc
.end
