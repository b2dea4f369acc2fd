.subckt slicer_phase inp inn clk
+ t0b6 t0b5 t0b4 t0b3 t0b2 t0b1 t0b0
+ t1b6 t1b5 t1b4 t1b3 t1b2 t1b1 t1b0
+ t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0
+ ib0 ib1 ib2 msb lsb vdd vss

* THRESHOLD DACS
xdac0 t0b6 t0b5 t0b4 t0b3 t0b2 t0b1 t0b0 ref0p ref0n ib0 vdd vss thdac
xdac1 t1b6 t1b5 t1b4 t1b3 t1b2 t1b1 t1b0 ref1p ref1n ib1 vdd vss thdac
xdac2 t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0 ref2p ref2n ib2 vdd vss thdac

* SLICERS (t0 low, t1 middle, t2 high threshold)
xs0 inp inn ref0p ref0n clk q0 q0b vdd vss slicer
xs1 inp inn ref1p ref1n clk q1 q1b vdd vss slicer
xs2 inp inn ref2p ref2n clk q2 q2b vdd vss slicer

* THERMOMETER TO GRAY
xgray q0 q1 q2 msb lsb vdd vss gray

* WIRE LOADS
* slicer outputs to the decoder, about 40 um of metal 1 each
cwq0 q0 vss 4f
cwq1 q1 vss 4f
cwq2 q2 vss 4f
* reference lines from each DAC to its slicer, about 30 um
cwr0p ref0p vss 3f
cwr0n ref0n vss 3f
cwr1p ref1p vss 3f
cwr1n ref1n vss 3f
cwr2p ref2p vss 3f
cwr2n ref2n vss 3f
.ends
