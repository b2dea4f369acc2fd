bias: start-up from a 1 us supply ramp, pd cycle, output currents, temperature sweep
* Every output port is loaded by a consumer's diode-connected nfet_01v8 W=2 L=1; 0 V sources measure the currents.
xb pd ok m_ctle m_dac0 m_dac1 m_dac2 m_dac3 m_dac4 m_dac5 m_cal vdd 0 bias
vm_ctle m_ctle ib_ctle 0
vm_dac0 m_dac0 ib_dac0 0
vm_dac1 m_dac1 ib_dac1 0
vm_dac2 m_dac2 ib_dac2 0
vm_dac3 m_dac3 ib_dac3 0
vm_dac4 m_dac4 ib_dac4 0
vm_dac5 m_dac5 ib_dac5 0
vm_cal m_cal ib_cal 0
xl_ctle ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xl_dac0 ib_dac0 ib_dac0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xl_dac1 ib_dac1 ib_dac1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xl_dac2 ib_dac2 ib_dac2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xl_dac3 ib_dac3 ib_dac3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xl_dac4 ib_dac4 ib_dac4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xl_dac5 ib_dac5 ib_dac5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xl_cal ib_cal ib_cal 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
* ok drives one logic input and its wire: estimate 10 fF
cok ok 0 10f
* one Ru unit with 1 V across measures Ru at the temperature: I*Ru is the DAC step basis
xru ru 0 0 sky130_fd_pr__res_high_po W=1.41 L=3.5
vru ru 0 1
* supply ramps 0 -> vdd in 1 us; the DC value serves the operating points below
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* pd from a logic gate (1 kOhm, 100 ps edges): high 4 to 5 us
vpd pds 0 dc 0 pwl(0 0 4u 0 4.0001u {vdd} 5u {vdd} 5.0001u 0)
rpd pds pd 1k
.control
option method=gear
tran 2n 8u uic
meas tran t_ok when v(ok)=0.9 rise=1
meas tran t_okfall when v(ok)=0.9 fall=1
meas tran t_ok2 when v(ok)=0.9 rise=2
let t_glitch = t_ok - 20n
meas tran ok_ramp_max max v(ok) from=0 to=$&t_glitch
let t_after = t_ok2 + 20n
meas tran ok_pdrel_min min v(ok) from=$&t_after to=7.9u
let t_hold = t_ok + 200n
meas tran ok_run_min min v(ok) from=$&t_hold to=4u
meas tran ok_pd_max max v(ok) from=4.05u to=5u
let t_wait = t_ok2 - 20n
meas tran ok_wait_max max v(ok) from=5.001u to=$&t_wait
meas tran i_ctle avg i(vm_ctle) from=3.5u to=3.9u
meas tran i_dac0 avg i(vm_dac0) from=3.5u to=3.9u
meas tran i_dac5 avg i(vm_dac5) from=3.5u to=3.9u
meas tran i_cal avg i(vm_cal) from=3.5u to=3.9u
meas tran i_dd avg i(vdd) from=3.5u to=3.9u
meas tran i_ddpd avg i(vdd) from=4.6u to=4.9u
meas tran v_dd find v(vdd) at=3.9u
meas tran i_ru avg i(vru) from=3.5u to=3.9u
meas tran i_dac0b avg i(vm_dac0) from=7.5u to=7.9u
let t_ok_us = t_ok*1e6
let t_ok_pd_ns = (t_ok2 - 5u)*1e9
let t_ok_fall_ns = (t_okfall - 4u)*1e9
let i_ok_after_pd = t_ok2 gt 5u
let i_ctle_ua = i_ctle*1e6
let i_dac0_ua = i_dac0*1e6
let i_dac5_ua = i_dac5*1e6
let i_cal_ua = i_cal*1e6
let ru_ohm = -1/i_ru
let vbg_v = i_dac0*116*ru_ohm
let ir_dac0_mv = i_dac0*ru_ohm*1000
let i_dac0_after_pd_ua = i_dac0b*1e6
let i_dd_ua = -i_dd*1e6
let i_out_ua = (i_ctle + i_dac0*6 + i_cal)*1e6
let p_bias_mw = (i_dd_ua - i_out_ua)*v_dd*1e-3
let i_dd_pd_ua = -i_ddpd*1e6
echo t_ok_us = $&t_ok_us
echo i_ctle_ua = $&i_ctle_ua
echo i_dac0_ua = $&i_dac0_ua
echo i_dac5_ua = $&i_dac5_ua
echo i_cal_ua = $&i_cal_ua
echo vbg_v = $&vbg_v
echo ir_dac0_mv = $&ir_dac0_mv
echo i_ok_after_pd = $&i_ok_after_pd
echo ok_ramp_max_v = $&ok_ramp_max
echo ok_run_min_v = $&ok_run_min
echo ok_pd_max_v = $&ok_pd_max
echo ok_restart_wait_max_v = $&ok_wait_max
echo ok_restart_min_v = $&ok_pdrel_min
echo t_ok_fall_ns = $&t_ok_fall_ns
echo t_ok_pd_ns = $&t_ok_pd_ns
echo i_dac0_after_pd_ua = $&i_dac0_after_pd_ua
echo i_dd_ua = $&i_dd_ua
echo i_dd_pd_ua = $&i_dd_pd_ua
echo p_bias_mw = $&p_bias_mw
* compliance: the 0 V meters of ib_dac1 and ib_ctle become offsets that set the port to 0.4 V and then 1.0 V
op
set vl_dac1 = $&v(ib_dac1)
set vl_ctle = $&v(ib_ctle)
foreach vp 0.4 1.0
  let off_dac1 = $vp - $vl_dac1
  let off_ctle = $vp - $vl_ctle
  alter vm_dac1 dc = $&off_dac1
  alter vm_ctle dc = $&off_ctle
  op
  set i_dac1_$vp = $&i(vm_dac1)
  set i_ctle_$vp = $&i(vm_ctle)
  set v_dac1_$vp = $&v(m_dac1)
end
alter vm_dac1 dc = 0
alter vm_ctle dc = 0
let dac_compliance_pct = 100*($i_dac1_0.4 - $i_dac1_1.0)/$i_dac1_1.0
let ctle_compliance_pct = 100*($i_ctle_0.4 - $i_ctle_1.0)/$i_ctle_1.0
echo dac_port_lo_v = $v_dac1_0.4
echo dac_port_hi_v = $v_dac1_1.0
echo dac_compliance_pct = $&dac_compliance_pct
echo ctle_compliance_pct = $&ctle_compliance_pct
* temperature sweep from the operating point (started state, no transient)
foreach t -40 27 125
  set temp = $t
  set tag = $t
  if $t lt 0
    set tag = m40
  end
  op
  let i_dac0_ua = i(vm_dac0)*1e6
  let i_ctle_ua = i(vm_ctle)*1e6
  let i_cal_ua = i(vm_cal)*1e6
  let ir_mv = -1000*i(vm_dac0)/i(vru)
  set ir_$tag = $&ir_mv
  let ok_v = v(ok)
  let i_dd_ua = -i(vdd)*1e6
  echo i_dac0_ua_$tag = $&i_dac0_ua
  echo i_ctle_ua_$tag = $&i_ctle_ua
  echo i_cal_ua_$tag = $&i_cal_ua
  echo ir_dac0_mv_$tag = $&ir_mv
  echo ok_v_$tag = $&ok_v
  echo i_dd_ua_$tag = $&i_dd_ua
end
compose irv values $ir_m40 $ir_27 $ir_125
let ir_drift_pct = 100*(vecmax(irv) - vecmin(irv))/(vecmax(irv) + vecmin(irv))
echo ir_drift_pct = $&ir_drift_pct
.endc
.end
