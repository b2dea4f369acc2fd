# slicer: a plain NAND SR latch fails the next stage's hold

- Failed: StrongARM outputs straight into the NAND SR latch gave q 117 to 125 ps after clk at ff for 400 mV in, against the 150 ps hold. At ss q fell 60 ps later than it rose (qb first, then q), 306 ps for 10 mV.
- Cause: a large input settles the latch in tens of ps, and the ss/ff speed ratio (about 1.6) leaves no sizing that meets 300 ps at ss for 10 mV and 150 ps at ff for 400 mV.
- Fix: the set and reset inputs pass through NAND gates enabled by en, clk delayed by two inverters; skewed inverters from X/Y feed those gates and the q side of the latch is sized for 10 fF. At ff the earliest q is 168 ps; at ss the 10 mV delay is 301 ps.
