* DAC step over temperature, thdac fed by the bias block (V_BG/R_x current)
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias
* consumers of the other outputs
xlc ibctle ibctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl3 ibd3 ibd3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl4 ibd4 ibd4 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xl5 ibd5 ibd5 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
* code 0 on one DAC, code 127 on another, code 64 on the third (common mode)
xlo 0 0 0 0 0 0 0 lop lon ibd0 vdd 0 thdac
xhi vdd vdd vdd vdd vdd vdd vdd hip hin ibd1 vdd 0 thdac
xmid vdd 0 0 0 0 0 0 mip min ibd2 vdd 0 thdac
.control
let steps = vector(3)
let n = 0
foreach t -40 27 125
  option temp=$t
  op
  let steps[n] = 1000*((v(hip)-v(hin))-(v(lop)-v(lon)))/127
  let step_mv = steps[n]
  let cm_v = (v(mip)+v(min))/2
  let drop_mv = 1000*(v(vdd) - cm_v)
  if $t < 0
    set tn = m40
  else
    set tn = $t
  end
  echo "dac_step_mv_at_$tn = $&step_mv"
  echo "dac_cm_drop_mv_at_$tn = $&drop_mv"
  let n = n + 1
end
let dac_step_mv = steps[1]
let dev = abs(steps - steps[1]) / steps[1] * 100
let dac_step_tempco_pct = vecmax(dev)
echo "dac_step_mv = $&dac_step_mv"
echo "dac_step_tempco_pct = $&dac_step_tempco_pct"
* the analyses' CPU seconds, for the CI's CPU table (Total analysis time)
rusage time
.endc
.end
