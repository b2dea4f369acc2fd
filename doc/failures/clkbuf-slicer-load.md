# clkbuf: the new slicers load the clock more

- Failed: the slicer's clock input is 27 fF with the clock low (ac at tt: 6 um tail, 2 um reset switches, the
  pair-drain precharge), against the 15 fF that benches/clkbuf_tb.sp assumed; with 3 x 27 fF and 30 fF of flops
  the 6/18 then 18/54 um chain gave a 59.3 ps rise at ss against the 60 ps limit.
- Fix: 7/21 then 24/72 um (fanout about 3.4): 53.5 ps rise and 48.3 ps fall at ss, duty 50.0 to 50.4 % at tt, ss
  and ff, 110 fF of load in the bench. The buffer draws 0.57 mA at 1 GHz at ss (0.49 mA before).
