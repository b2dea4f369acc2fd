demux: the divider chain started from each of its four states, bits in order after one rotation
* Pattern: 32 symbols repeating, S = 2 3 0 3 2 3 0 3 0 1 1 0 1 3 2 2, then the same complemented (symbol k = msb lsb:
* phase 0 for even k at ck0 edge k/2, phase 1 for odd k at the ck180 edge k/2). The complemented half toggles every
* stage-2 stream; the pairs (S[r], S[r+8]) differ for r = 0..7, so any swap of two word positions shows as errors.
* Each decision source (msb, lsb of a phase, at the demux pin) takes its bit tv after its own buffered clock edge and
* holds it until tc after the next edge; in between it carries the complement of the next bit, so a capture outside
* the window errs. tv and tc are the corner's latest valid and earliest change of the slicers and Gray decoder
* behind the clock buffer (benches/demux_drive.sp, run first by benches/demux_states.py, which sets them here).
* Clocks: 1 GHz, 50 ps edges, 50 ohm, through clkbuf, each loaded by its phase's three slicers (cload, also set
* by demux_states.py) and the demux.
* The state is set by .ic on both dividers' s3; s1, s2 select it (state = s1 + 2 s2).
.param s1=0 s2=0 te0=0.55n te1=1.05n tv=0.35n tc=0.15n cload=80f

Vdd vdd 0 {vdd}
* the demux's own supply, for its power
Vdmx vdmx 0 {vdd}

* clocks: 1 GHz, 50 ohm, 50 ps edges, through the clock buffer
Vc0 c0s 0 PULSE(0 {vdd} 0.5n 50p 50p 450p 1n)
Rc0 c0s c0a 50
Xck0 c0a ck0 vdd 0 clkbuf
Vc1 c1s 0 PULSE(0 {vdd} 1.0n 50p 50p 450p 1n)
Rc1 c1s c1a 50
Xck1 c1a ck180 vdd 0 clkbuf
* the clock buffers' other load: each phase's three slicers, as the charge they draw on a rising clock edge
* (measured in demux_drive.sp at the corner) over vdd
Cl0 ck0 0 {cload}
Cl1 ck180 0 {cload}

* decisions: PWL through 1 kohm, 30 ps edges, timed from each phase's first buffered clock edge (measured below)
Vm0 m0s 0 PWL(0 0 {tc} 0 {tc+30e-12} 0 {tv-30e-12} 0 {tv} {vdd} {1e-9+tc} {vdd} {1e-9+tc+30e-12} {vdd} {1e-9+tv-30e-12} {vdd} 
+ {1e-9+tv} 0 {2e-9+tc} 0 {2e-9+tc+30e-12} 0 {2e-9+tv-30e-12} 0 {2e-9+tv} {vdd} {3e-9+tc} {vdd} {3e-9+tc+30e-12} {vdd} 
+ {3e-9+tv-30e-12} {vdd} {3e-9+tv} 0 {4e-9+tc} 0 {4e-9+tc+30e-12} {vdd} {4e-9+tv-30e-12} {vdd} {4e-9+tv} 0 {5e-9+tc} 0 
+ {5e-9+tc+30e-12} {vdd} {5e-9+tv-30e-12} {vdd} {5e-9+tv} 0 {6e-9+tc} 0 {6e-9+tc+30e-12} {vdd} {6e-9+tv-30e-12} {vdd} {6e-9+tv} 0 
+ {7e-9+tc} 0 {7e-9+tc+30e-12} 0 {7e-9+tv-30e-12} 0 {7e-9+tv} {vdd} {8e-9+tc} {vdd} {8e-9+tc+30e-12} {vdd} {8e-9+tv-30e-12} {vdd} 
+ {8e-9+tv} 0 {9e-9+tc} 0 {9e-9+tc+30e-12} 0 {9e-9+tv-30e-12} 0 {9e-9+tv} {vdd} {10e-9+tc} {vdd} {10e-9+tc+30e-12} {vdd} 
+ {10e-9+tv-30e-12} {vdd} {10e-9+tv} 0 {11e-9+tc} 0 {11e-9+tc+30e-12} 0 {11e-9+tv-30e-12} 0 {11e-9+tv} {vdd} {12e-9+tc} {vdd} 
+ {12e-9+tc+30e-12} 0 {12e-9+tv-30e-12} 0 {12e-9+tv} {vdd} {13e-9+tc} {vdd} {13e-9+tc+30e-12} 0 {13e-9+tv-30e-12} 0 {13e-9+tv} {vdd} 
+ {14e-9+tc} {vdd} {14e-9+tc+30e-12} 0 {14e-9+tv-30e-12} 0 {14e-9+tv} {vdd} {15e-9+tc} {vdd} {15e-9+tc+30e-12} {vdd} 
+ {15e-9+tv-30e-12} {vdd} {15e-9+tv} 0 16n 0) r=0 td={te0}
Vl0 l0s 0 PWL(0 {vdd} {tc} {vdd} {tc+30e-12} {vdd} {tv-30e-12} {vdd} {tv} 0 {1e-9+tc} 0 {1e-9+tc+30e-12} {vdd} 
+ {1e-9+tv-30e-12} {vdd} {1e-9+tv} 0 {2e-9+tc} 0 {2e-9+tc+30e-12} {vdd} {2e-9+tv-30e-12} {vdd} {2e-9+tv} 0 {3e-9+tc} 0 
+ {3e-9+tc+30e-12} {vdd} {3e-9+tv-30e-12} {vdd} {3e-9+tv} 0 {4e-9+tc} 0 {4e-9+tc+30e-12} {vdd} {4e-9+tv-30e-12} {vdd} {4e-9+tv} 0 
+ {5e-9+tc} 0 {5e-9+tc+30e-12} 0 {5e-9+tv-30e-12} 0 {5e-9+tv} {vdd} {6e-9+tc} {vdd} {6e-9+tc+30e-12} 0 {6e-9+tv-30e-12} 0 {6e-9+tv} {vdd} 
+ {7e-9+tc} {vdd} {7e-9+tc+30e-12} {vdd} {7e-9+tv-30e-12} {vdd} {7e-9+tv} 0 {8e-9+tc} 0 {8e-9+tc+30e-12} 0 {8e-9+tv-30e-12} 0 
+ {8e-9+tv} {vdd} {9e-9+tc} {vdd} {9e-9+tc+30e-12} 0 {9e-9+tv-30e-12} 0 {9e-9+tv} {vdd} {10e-9+tc} {vdd} {10e-9+tc+30e-12} 0 
+ {10e-9+tv-30e-12} 0 {10e-9+tv} {vdd} {11e-9+tc} {vdd} {11e-9+tc+30e-12} 0 {11e-9+tv-30e-12} 0 {11e-9+tv} {vdd} {12e-9+tc} {vdd} 
+ {12e-9+tc+30e-12} 0 {12e-9+tv-30e-12} 0 {12e-9+tv} {vdd} {13e-9+tc} {vdd} {13e-9+tc+30e-12} {vdd} {13e-9+tv-30e-12} {vdd} {13e-9+tv} 0 
+ {14e-9+tc} 0 {14e-9+tc+30e-12} {vdd} {14e-9+tv-30e-12} {vdd} {14e-9+tv} 0 {15e-9+tc} 0 {15e-9+tc+30e-12} 0 {15e-9+tv-30e-12} 0 
+ {15e-9+tv} {vdd} 16n {vdd}) r=0 td={te0}
Vm1 m1s 0 PWL(0 0 {tc} 0 {tc+30e-12} 0 {tv-30e-12} 0 {tv} {vdd} {1e-9+tc} {vdd} {1e-9+tc+30e-12} 0 {1e-9+tv-30e-12} 0 
+ {1e-9+tv} {vdd} {2e-9+tc} {vdd} {2e-9+tc+30e-12} 0 {2e-9+tv-30e-12} 0 {2e-9+tv} {vdd} {3e-9+tc} {vdd} {3e-9+tc+30e-12} 0 
+ {3e-9+tv-30e-12} 0 {3e-9+tv} {vdd} {4e-9+tc} {vdd} {4e-9+tc+30e-12} {vdd} {4e-9+tv-30e-12} {vdd} {4e-9+tv} 0 {5e-9+tc} 0 
+ {5e-9+tc+30e-12} {vdd} {5e-9+tv-30e-12} {vdd} {5e-9+tv} 0 {6e-9+tc} 0 {6e-9+tc+30e-12} 0 {6e-9+tv-30e-12} 0 {6e-9+tv} {vdd} 
+ {7e-9+tc} {vdd} {7e-9+tc+30e-12} 0 {7e-9+tv-30e-12} 0 {7e-9+tv} {vdd} {8e-9+tc} {vdd} {8e-9+tc+30e-12} {vdd} {8e-9+tv-30e-12} {vdd} 
+ {8e-9+tv} 0 {9e-9+tc} 0 {9e-9+tc+30e-12} {vdd} {9e-9+tv-30e-12} {vdd} {9e-9+tv} 0 {10e-9+tc} 0 {10e-9+tc+30e-12} {vdd} 
+ {10e-9+tv-30e-12} {vdd} {10e-9+tv} 0 {11e-9+tc} 0 {11e-9+tc+30e-12} {vdd} {11e-9+tv-30e-12} {vdd} {11e-9+tv} 0 {12e-9+tc} 0 
+ {12e-9+tc+30e-12} 0 {12e-9+tv-30e-12} 0 {12e-9+tv} {vdd} {13e-9+tc} {vdd} {13e-9+tc+30e-12} 0 {13e-9+tv-30e-12} 0 {13e-9+tv} {vdd} 
+ {14e-9+tc} {vdd} {14e-9+tc+30e-12} {vdd} {14e-9+tv-30e-12} {vdd} {14e-9+tv} 0 {15e-9+tc} 0 {15e-9+tc+30e-12} {vdd} 
+ {15e-9+tv-30e-12} {vdd} {15e-9+tv} 0 16n 0) r=0 td={te1}
Vl1 l1s 0 PWL(0 {vdd} {tc} {vdd} {tc+30e-12} 0 {tv-30e-12} 0 {tv} {vdd} {1e-9+tc} {vdd} {1e-9+tc+30e-12} 0 {1e-9+tv-30e-12} 0 
+ {1e-9+tv} {vdd} {2e-9+tc} {vdd} {2e-9+tc+30e-12} 0 {2e-9+tv-30e-12} 0 {2e-9+tv} {vdd} {3e-9+tc} {vdd} {3e-9+tc+30e-12} 0 
+ {3e-9+tv-30e-12} 0 {3e-9+tv} {vdd} {4e-9+tc} {vdd} {4e-9+tc+30e-12} 0 {4e-9+tv-30e-12} 0 {4e-9+tv} {vdd} {5e-9+tc} {vdd} 
+ {5e-9+tc+30e-12} {vdd} {5e-9+tv-30e-12} {vdd} {5e-9+tv} 0 {6e-9+tc} 0 {6e-9+tc+30e-12} 0 {6e-9+tv-30e-12} 0 {6e-9+tv} {vdd} 
+ {7e-9+tc} {vdd} {7e-9+tc+30e-12} {vdd} {7e-9+tv-30e-12} {vdd} {7e-9+tv} 0 {8e-9+tc} 0 {8e-9+tc+30e-12} {vdd} {8e-9+tv-30e-12} {vdd} 
+ {8e-9+tv} 0 {9e-9+tc} 0 {9e-9+tc+30e-12} {vdd} {9e-9+tv-30e-12} {vdd} {9e-9+tv} 0 {10e-9+tc} 0 {10e-9+tc+30e-12} {vdd} 
+ {10e-9+tv-30e-12} {vdd} {10e-9+tv} 0 {11e-9+tc} 0 {11e-9+tc+30e-12} {vdd} {11e-9+tv-30e-12} {vdd} {11e-9+tv} 0 {12e-9+tc} 0 
+ {12e-9+tc+30e-12} {vdd} {12e-9+tv-30e-12} {vdd} {12e-9+tv} 0 {13e-9+tc} 0 {13e-9+tc+30e-12} 0 {13e-9+tv-30e-12} 0 {13e-9+tv} {vdd} 
+ {14e-9+tc} {vdd} {14e-9+tc+30e-12} {vdd} {14e-9+tv-30e-12} {vdd} {14e-9+tv} 0 {15e-9+tc} 0 {15e-9+tc+30e-12} 0 {15e-9+tv-30e-12} 0 
+ {15e-9+tv} {vdd} 16n {vdd}) r=0 td={te1}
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
tran 10p 1.6n
let vs = v(vdd)[0]
set vs = "$&vs"
meas tran te when v(ck0)=$vs/2 rise=1
meas tran te180 when v(ck180)=$vs/2 rise=1
alterparam te0 = $&te
alterparam te1 = $&te180
echo ck0_edge_ps $&te
echo ck180_edge_ps $&te180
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
