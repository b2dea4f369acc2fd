demux drive: when one phase's decisions change and when they are valid, behind the clock buffer and its load
* Three slicers on stiff references decide one symbol a clock period; the Gray decoder's msb and lsb are what the
* demux captures. References: +-128 mV and 0 about the DAC's common mode vdd - 0.19 V, so thresholds of about
* -160, 0 and +160 mV at the input through the 1.25 reference gain. The input comes through the CTLE's output
* impedance, R || C a side (153 ohm and 293 fF: bench slicer's ac run on the extracted CTLE at tt), and moves half a
* clock period before each edge. Symbols: every ordered pair of the four levels (+-80, +-264 mV), for the earliest
* change of msb and lsb, then about 10 mV each side of each threshold in both directions, for the latest valid time.
* Clock: 1 GHz, 50 ps edges, 50 ohm, through clkbuf, loaded by the three slicers and 30 fF (the demux's clock
* inputs and wire, as in bench slicer); the ammeter Vam gives the slicers' clock charge, for the demux deck's load.
* msb and lsb each load 10 fF (two demux flop inputs).
.param cm={vdd-0.19}

Vdd vdd 0 {vdd}
Vck cks 0 PULSE(0 {vdd} 0.5n 50p 50p 450p 1n)
Rck cks ck 50
Xck ck ckb vdd 0 clkbuf
Cck ckb 0 30f
Vam ckb ckp 0

* the references
Vr0p r0p 0 {cm-0.064}
Vr0n r0n 0 {cm+0.064}
Vr1p r1p 0 {cm}
Vr1n r1n 0 {cm}
Vr2p r2p 0 {cm+0.064}
Vr2n r2n 0 {cm-0.064}

* the signal, a side each, through the CTLE's output impedance
Vip ips 0 PWL(0 {cm-0.132} 1n {cm-0.132} 1.02n {cm-0.04} 2n {cm-0.04} 2.02n {cm-0.132} 3n {cm-0.132}
+ 3.02n {cm+0.04} 4n {cm+0.04} 4.02n {cm-0.132} 5n {cm-0.132} 5.02n {cm+0.132} 6n {cm+0.132} 6.02n {cm-0.04}
+ 7n {cm-0.04} 7.02n {cm+0.04} 8n {cm+0.04} 8.02n {cm-0.04} 9n {cm-0.04} 9.02n {cm+0.132} 10n {cm+0.132}
+ 10.02n {cm+0.04} 11n {cm+0.04} 11.02n {cm+0.132} 12n {cm+0.132} 12.02n {cm-0.132} 13n {cm-0.132}
+ 13.02n {cm-0.005} 14n {cm-0.005} 14.02n {cm+0.005} 15n {cm+0.005} 15.02n {cm-0.005} 16n {cm-0.005}
+ 16.02n {cm+0.075} 17n {cm+0.075} 17.02n {cm+0.085} 18n {cm+0.085} 18.02n {cm+0.075} 19n {cm+0.075}
+ 19.02n {cm-0.085} 20n {cm-0.085} 20.02n {cm-0.075} 21n {cm-0.075} 21.02n {cm-0.085} 22n {cm-0.085}
+ 22.02n {cm+0.005} 23n {cm+0.005} 23.02n {cm+0.132} 24n {cm+0.132})
Vin ins 0 PWL(0 {cm+0.132} 1n {cm+0.132} 1.02n {cm+0.04} 2n {cm+0.04} 2.02n {cm+0.132} 3n {cm+0.132}
+ 3.02n {cm-0.04} 4n {cm-0.04} 4.02n {cm+0.132} 5n {cm+0.132} 5.02n {cm-0.132} 6n {cm-0.132} 6.02n {cm+0.04}
+ 7n {cm+0.04} 7.02n {cm-0.04} 8n {cm-0.04} 8.02n {cm+0.04} 9n {cm+0.04} 9.02n {cm-0.132} 10n {cm-0.132}
+ 10.02n {cm-0.04} 11n {cm-0.04} 11.02n {cm-0.132} 12n {cm-0.132} 12.02n {cm+0.132} 13n {cm+0.132}
+ 13.02n {cm+0.005} 14n {cm+0.005} 14.02n {cm-0.005} 15n {cm-0.005} 15.02n {cm+0.005} 16n {cm+0.005}
+ 16.02n {cm-0.075} 17n {cm-0.075} 17.02n {cm-0.085} 18n {cm-0.085} 18.02n {cm-0.075} 19n {cm-0.075}
+ 19.02n {cm+0.085} 20n {cm+0.085} 20.02n {cm+0.075} 21n {cm+0.075} 21.02n {cm+0.085} 22n {cm+0.085}
+ 22.02n {cm-0.005} 23n {cm-0.005} 23.02n {cm-0.132} 24n {cm-0.132})
Rop ips inp 153
Ron ins inn 153
Cop inp 0 293f
Con inn 0 293f

Xs0 inp inn r0p r0n ckp q0 q0b vdd 0 slicer
Xs1 inp inn r1p r1n ckp q1 q1b vdd 0 slicer
Xs2 inp inn r2p r2n ckp q2 q2b vdd 0 slicer
* slicer outputs to the decoder, about 40 um of metal 1 each (as in slicer_phase)
Cq0 q0 0 4f
Cq1 q1 0 4f
Cq2 q2 0 4f
Xg q0 q1 q2 msb lsb vdd 0 gray
Cmsb msb 0 10f
Clsb lsb 0 10f
.nodeset v(q0)=0 v(q0b)={vdd} v(q1)=0 v(q1b)={vdd} v(q2)=0 v(q2b)={vdd}

.control
tran 5p 24.4n
set wr_singlescale
set wr_vecnames
wrdata drive_waves.txt v(ckb) v(msb) v(lsb) v(q0) v(q1) v(q2) i(vam)
.endc
