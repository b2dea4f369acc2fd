demux: the divider chain started from each of its four states, bits in order after one rotation
* Pattern: 32 symbols repeating, S = 2 3 0 3 2 3 0 3 0 1 1 0 1 3 2 2, then the same complemented (symbol k = msb lsb:
* phase 0 for even k at ck0 edge k/2, phase 1 for odd k at the ck180 edge k/2). The complemented half toggles every
* stage-2 stream; the pairs (S[r], S[r+8]) differ for r = 0..7, so any swap of two word positions shows as errors.
* Each source changes 350 ps after its own clock edge (at the demux pin), holds until 1150 ps and carries the
* complement of the next bit in between, so a capture outside the window errs.
* The state is set by .ic on both dividers' s3; s1, s2 select it (state = s1 + 2 s2).
.param s1=0 s2=0 te0=0.55n

Vdd vdd 0 {vdd}
* the demux's own supply, for its power
Vdmx vdmx 0 {vdd}

* clocks: 1 GHz, 50 ohm, 50 ps edges; an inverter pair per phase as the clock buffer's estimate, loaded by three
* slicer clock inputs and their wire (60 fF)
.subckt bufinv a y vdd vss wp=2 wn=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends
Vc0 c0s 0 PULSE(0 {vdd} 0.5n 50p 50p 450p 1n)
Rc0 c0s c0a 50
Xb0a c0a c0b vdd 0 bufinv wp=4 wn=2
Xb0b c0b ck0 vdd 0 bufinv wp=16 wn=8
Cs0 ck0 0 60f
Vc1 c1s 0 PULSE(0 {vdd} 1.0n 50p 50p 450p 1n)
Rc1 c1s c1a 50
Xb1a c1a c1b vdd 0 bufinv wp=4 wn=2
Xb1b c1b ck180 vdd 0 bufinv wp=16 wn=8
Cs1 ck180 0 60f

* decisions: PWL through 1 kohm, 30 ps edges, timed from the first buffered ck0 edge te0 (measured below)
Vm0 m0s 0 PWL(0n 0 0.15n 0 0.18n 0 0.32n 0 0.35n {vdd} 1.15n {vdd} 1.18n {vdd} 1.32n {vdd} 1.35n 0 2.15n 0 2.18n 0 2.32n 0
+ 2.35n {vdd} 3.15n {vdd} 3.18n {vdd} 3.32n {vdd} 3.35n 0 4.15n 0 4.18n {vdd} 4.32n {vdd} 4.35n 0 5.15n 0
+ 5.18n {vdd} 5.32n {vdd} 5.35n 0 6.15n 0 6.18n {vdd} 6.32n {vdd} 6.35n 0 7.15n 0 7.18n 0 7.32n 0 7.35n {vdd}
+ 8.15n {vdd} 8.18n {vdd} 8.32n {vdd} 8.35n 0 9.15n 0 9.18n 0 9.32n 0 9.35n {vdd} 10.15n {vdd} 10.18n {vdd}
+ 10.32n {vdd} 10.35n 0 11.15n 0 11.18n 0 11.32n 0 11.35n {vdd} 12.15n {vdd} 12.18n 0 12.32n 0 12.35n {vdd}
+ 13.15n {vdd} 13.18n 0 13.32n 0 13.35n {vdd} 14.15n {vdd} 14.18n 0 14.32n 0 14.35n {vdd} 15.15n {vdd}
+ 15.18n {vdd} 15.32n {vdd} 15.35n 0 16n 0) r=0 td={te0}
Vl0 l0s 0 PWL(0n {vdd} 0.15n {vdd} 0.18n {vdd} 0.32n {vdd} 0.35n 0 1.15n 0 1.18n {vdd} 1.32n {vdd} 1.35n 0 2.15n 0
+ 2.18n {vdd} 2.32n {vdd} 2.35n 0 3.15n 0 3.18n {vdd} 3.32n {vdd} 3.35n 0 4.15n 0 4.18n {vdd} 4.32n {vdd}
+ 4.35n 0 5.15n 0 5.18n 0 5.32n 0 5.35n {vdd} 6.15n {vdd} 6.18n 0 6.32n 0 6.35n {vdd} 7.15n {vdd} 7.18n {vdd}
+ 7.32n {vdd} 7.35n 0 8.15n 0 8.18n 0 8.32n 0 8.35n {vdd} 9.15n {vdd} 9.18n 0 9.32n 0 9.35n {vdd} 10.15n {vdd}
+ 10.18n 0 10.32n 0 10.35n {vdd} 11.15n {vdd} 11.18n 0 11.32n 0 11.35n {vdd} 12.15n {vdd} 12.18n 0 12.32n 0
+ 12.35n {vdd} 13.15n {vdd} 13.18n {vdd} 13.32n {vdd} 13.35n 0 14.15n 0 14.18n {vdd} 14.32n {vdd} 14.35n 0
+ 15.15n 0 15.18n 0 15.32n 0 15.35n {vdd} 16n {vdd}) r=0 td={te0}
Vm1 m1s 0 PWL(0n 0 0.15n 0 0.18n 0 0.32n 0 0.35n {vdd} 1.15n {vdd} 1.18n 0 1.32n 0 1.35n {vdd} 2.15n {vdd} 2.18n 0 2.32n 0
+ 2.35n {vdd} 3.15n {vdd} 3.18n 0 3.32n 0 3.35n {vdd} 4.15n {vdd} 4.18n {vdd} 4.32n {vdd} 4.35n 0 5.15n 0
+ 5.18n {vdd} 5.32n {vdd} 5.35n 0 6.15n 0 6.18n 0 6.32n 0 6.35n {vdd} 7.15n {vdd} 7.18n 0 7.32n 0 7.35n {vdd}
+ 8.15n {vdd} 8.18n {vdd} 8.32n {vdd} 8.35n 0 9.15n 0 9.18n {vdd} 9.32n {vdd} 9.35n 0 10.15n 0 10.18n {vdd}
+ 10.32n {vdd} 10.35n 0 11.15n 0 11.18n {vdd} 11.32n {vdd} 11.35n 0 12.15n 0 12.18n 0 12.32n 0 12.35n {vdd}
+ 13.15n {vdd} 13.18n 0 13.32n 0 13.35n {vdd} 14.15n {vdd} 14.18n {vdd} 14.32n {vdd} 14.35n 0 15.15n 0
+ 15.18n {vdd} 15.32n {vdd} 15.35n 0 16n 0) r=0 td={te0+0.5n}
Vl1 l1s 0 PWL(0n {vdd} 0.15n {vdd} 0.18n 0 0.32n 0 0.35n {vdd} 1.15n {vdd} 1.18n 0 1.32n 0 1.35n {vdd} 2.15n {vdd} 2.18n 0
+ 2.32n 0 2.35n {vdd} 3.15n {vdd} 3.18n 0 3.32n 0 3.35n {vdd} 4.15n {vdd} 4.18n 0 4.32n 0 4.35n {vdd}
+ 5.15n {vdd} 5.18n {vdd} 5.32n {vdd} 5.35n 0 6.15n 0 6.18n 0 6.32n 0 6.35n {vdd} 7.15n {vdd} 7.18n {vdd}
+ 7.32n {vdd} 7.35n 0 8.15n 0 8.18n {vdd} 8.32n {vdd} 8.35n 0 9.15n 0 9.18n {vdd} 9.32n {vdd} 9.35n 0 10.15n 0
+ 10.18n {vdd} 10.32n {vdd} 10.35n 0 11.15n 0 11.18n {vdd} 11.32n {vdd} 11.35n 0 12.15n 0 12.18n {vdd}
+ 12.32n {vdd} 12.35n 0 13.15n 0 13.18n 0 13.32n 0 13.35n {vdd} 14.15n {vdd} 14.18n {vdd} 14.32n {vdd} 14.35n 0
+ 15.15n 0 15.18n 0 15.32n 0 15.35n {vdd} 16n {vdd}) r=0 td={te0+0.5n}
Rm0 m0s m0 1k
Rl0 l0s l0 1k
Rm1 m1s m1 1k
Rl1 l1s l1 1k

Xdut m0 l0 m1 l1 ck0 ck180 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 vdmx 0 demux
* load: the logic's first rank (a flop D pin and its wire, 7 fF each) and its clock tree input (20 fF)
Cd15 d15 0 7f
Cd14 d14 0 7f
Cd13 d13 0 7f
Cd12 d12 0 7f
Cd11 d11 0 7f
Cd10 d10 0 7f
Cd9 d9 0 7f
Cd8 d8 0 7f
Cd7 d7 0 7f
Cd6 d6 0 7f
Cd5 d5 0 7f
Cd4 d4 0 7f
Cd3 d3 0 7f
Cd2 d2 0 7f
Cd1 d1 0 7f
Cd0 d0 0 7f
Cclk clk250 0 20f

.ic v(xdut.xdv1.s3)={s1*vdd} v(xdut.xdv2.s3)={s2*vdd}

.control
* the buffered ck0 edge that times the data
tran 10p 1.2n
let vs = v(vdd)[0]
set vs = "$&vs"
meas tran te when v(ck0)=$vs/2 rise=1
alterparam te0 = $&te
echo ck0_edge_ps $&te
foreach b2 0 1
  foreach b1 0 1
    let st = $b1 + 2 * $b2
    set st = "$&st"
    alterparam s1 = $b1
    alterparam s2 = $b2
    reset
    tran 20p 32n
    if $st = 0
      * waveforms of every flop's clock and data for the timing slack (state 0 only: the others are rotations)
      set wr_singlescale
      set wr_vecnames
      wrdata waves_state0.txt v(ck0) v(ck180) v(m0) v(l0) v(m1) v(l1) v(xdut.c500) v(xdut.c500b) v(xdut.c250) v(xdut.c250b)
+ v(xdut.r500) v(xdut.r500b) v(xdut.r250) v(xdut.r250b) v(clk250)
+ v(xdut.a1m) v(xdut.a1l) v(xdut.b1m) v(xdut.b1l) v(xdut.a0m) v(xdut.a0l) v(xdut.b0m) v(xdut.b0l)
+ v(xdut.a1am) v(xdut.a1al) v(xdut.a1bm) v(xdut.a1bl) v(xdut.b0am) v(xdut.b0al) v(xdut.b0bm) v(xdut.b0bl)
+ v(xdut.b1am) v(xdut.b1al) v(xdut.b1bm) v(xdut.b1bl) v(xdut.a0am) v(xdut.a0al) v(xdut.a0bm) v(xdut.a0bl)
      meas tran idmx avg i(vdmx) from=8n to=32n
      let power_uw = -idmx * $vs * 1e6
      print power_uw
    end
    * one word per clk250 falling edge after the start-up
    foreach k 3 4 5 6 7
      meas tran tf when v(clk250)=$vs/2 fall=$k
      let word = 0
      foreach i 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
        meas tran bit find v(d$i) at=$&tf
        let word = word + (bit gt $vs/2) * 2^$i
      end
      echo sample state $st fall $k t_ns $&tf word $&word
    end
  end
end
.endc
.end
