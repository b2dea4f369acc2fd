* DAC step over temperature, thdac fed by the bias block (V_BG/R_x current)
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias
* consumers of the other outputs
xlc ibctle ibctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl2 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl3 ibd3 ibd3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl4 ibd4 ibd4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl5 ibd5 ibd5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
* code 0 on one DAC, code 127 on the other
xlo 0 0 0 0 0 0 0 lop lon ibd0 vdd 0 thdac
xhi vdd vdd vdd vdd vdd vdd vdd hip hin ibd1 vdd 0 thdac
.control
foreach t -40 27 125
  option temp=$t
  op
  let step_mv = 1000*((v(hip)-v(hin))-(v(lop)-v(lon)))/127
  let cm_v = (v(hip)+v(hin))/2
  echo "dac_step_mv_at_$t = $&step_mv"
  echo "dac_cm_v_at_$t = $&cm_v"
end
.endc
.end
