# gray: lsb path slower than 100 ps at ss

- Failed: a minimum-size complementary XOR (stacks Wn 1 / Wp 2.4, local inverters 0.5 / 1.2) gave 254 ps from pin to lsb at ss against a 100 ps budget; msb took 140 ps.
- Cause: the inputs arrive single-ended through about 1 kOhm, so half of the XOR's gates wait for a local inverter, and the XOR then drives 28 fF through a 2-high PMOS stack; at ss, 125 C the PMOS gives about a third of the NMOS current. With the late t0b / t2b at the supply end of the stacks, the inner node had to charge as well.
- Fix: inverters 3 / 7.5 um, XOR 3 / 7.5 um (nf=2), late t0b / t2b next to the output: 123 ps at ss, 103 ps at tt, 84 ps at ff; msb 82 ps at ss.
- Not better: XNOR plus output inverter (175 ps and up), transmission-gate mux plus inverter (143 ps and up), fully buffered three-stage form (168 ps and up), wider devices (113 ps with up to 40 um of gate on each input pin), a 250 Ohm driver (115 ps).
- Open: complementary inputs (the slicer's q and qb) would make the XOR one stage deep; until then the 100 ps budget is missed by about 23 ps at ss.
