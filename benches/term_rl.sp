term return loss: 100 Ohm differential port at the pads, 200 fF pad + ESD per side
Xterm inp inn vcm vdd vss term
Vdd vdd 0 {vdd}
Vss vss 0 0
* pad + ESD capacitance, ideal, 200 fF per side
Cpadp inp 0 200f
Cpadn inn 0 200f
* 100 Ohm differential port: +-0.5 V ac behind 50 Ohm per side, dc-blocked by an ideal 1 uF
Vpp sp 0 dc 0 ac 0.5
Vpn sn 0 dc 0 ac 0.5 180
Rpp sp bp 50
Rpn sn bn 50
Cbp bp inp 1u
Cbn bn inn 1u
* dc test current into inp, out of inn (0 during ac)
Itest inn inp dc 0
.control
op
let vcm_v = v(vcm)
let idiv_ua = -i(vdd) * 1e6
print vcm_v idiv_ua
alter itest dc = 100u
op
let rdiff_ohm = (v(inp) - v(inn)) / 100u
print rdiff_ohm
alter itest dc = 0
ac dec 50 10meg 1g
* s11dd = vd / (port emf / 2) - 1 with a 1 V differential emf
let s11 = 2 * (v(inp) - v(inn)) - 1
let rl_db = vecmax(db(s11))
print rl_db
let rl1g_db = db(s11)[length(s11) - 1]
print rl1g_db
.endc
.end
