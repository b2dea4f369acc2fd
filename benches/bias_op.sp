bias operating point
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
cok ok 0 10f
vdd vdd 0 {vdd}
vpd pd 0 0
.control
op
let i_ctle_ua = i(vm_ctle)*1e6
let i_dac0_ua = i(vm_dac0)*1e6
let i_dac1_ua = i(vm_dac1)*1e6
let i_dac2_ua = i(vm_dac2)*1e6
let i_dac3_ua = i(vm_dac3)*1e6
let i_dac4_ua = i(vm_dac4)*1e6
let i_dac5_ua = i(vm_dac5)*1e6
let i_cal_ua = i(vm_cal)*1e6
let i_dd_ua = -i(vdd)*1e6
let ok_v = v(ok)
echo i_ctle_ua = $&i_ctle_ua
echo i_dac0_ua = $&i_dac0_ua
echo i_dac1_ua = $&i_dac1_ua
echo i_dac2_ua = $&i_dac2_ua
echo i_dac3_ua = $&i_dac3_ua
echo i_dac4_ua = $&i_dac4_ua
echo i_dac5_ua = $&i_dac5_ua
echo i_cal_ua = $&i_cal_ua
echo i_dd_ua = $&i_dd_ua
echo ok_v = $&ok_v
.endc
.end
