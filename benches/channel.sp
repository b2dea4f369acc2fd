* channel SDD21 and pulse, 50 ohm per side, pads and board coupling
* coupling: each side's board coupling capacitor, set by benches/channel.py from whipcord.lane.COUPLING_F
.include spice/channel.spice
.param width=500p edge=60p start=1n
vsp sp 0 dc 0 ac 0.5 pwl(0 0 {start} 0 {start+edge} 0.5 {start+width} 0.5 {start+width+edge} 0)
vsn sn 0 dc 0 ac -0.5 pwl(0 0 {start} 0 {start+edge} -0.5 {start+width} -0.5 {start+width+edge} 0)
rsp sp txp 50
rsn sn txn 50
ctxp txp 0 200f
ctxn txn 0 200f
ccp txp chp {coupling}
ccn txn chn {coupling}
xch chp chn rxp rxn channel
rlp rxp 0 50
rln rxn 0 50
.control
ac dec 50 1e6 20e9
let sdd21 = 2*(v(rxp)-v(rxn))
meas ac sdd21_1ghz_db find vdb(sdd21) at=1e9
meas ac sdd21_10mhz_db find vdb(sdd21) at=1e7
wrdata sdd21_log.txt real(sdd21) imag(sdd21)
ac lin 4000 10e6 40e9
let sdd21 = 2*(v(rxp)-v(rxn))
wrdata sdd21_lin.txt real(sdd21) imag(sdd21)
tran 1p 25n
let pulse = v(rxp)-v(rxn)
wrdata pulse.txt pulse
.endc
.end
