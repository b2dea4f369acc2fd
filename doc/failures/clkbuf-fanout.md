# clkbuf: first chain too slow

- Failed: a two-inverter chain of 3 / 6 um then 10 / 20 um, sized for fanout 3.5 on a 1.5 fF/um gate estimate, gave a 75 ps rise at ckout at tt (limit 60 ps at ss).
- Cause: the gate load per um (with Miller and junctions) is larger than the estimate and the PMOS weaker than Wp/Wn = 2 assumes, so both the middle node and the output were slow.
- Fix: 6 / 18 um then 18 / 54 um (Wp/Wn = 3, fanout about 3): 51 ps rise and 46 ps fall at ss, duty 50.0 to 50.4 % at all corners. The 50 Ohm clock source drives the 24 um first stage in about 2 ps.
