# CTLE: supply current, source-node load and tail headroom

- Failed: supply current 6.3 mA against 3 mA; source-node parasitic 18 % of Cside at code 12-13 against 5 %; peaking 9.2 dB at the balance code against 9 dB (tt, benches/ctle_ac.sp).
- Cause, current: DC gain is about RD/(Rs/2 + 1/gm); with Rs = 4 Ru = 271 Ohm and -3.4 dB, RD is about 106 Ohm, and a 0.33 V drop to an output common mode near 1.4 V needs 3.1 mA per side. Halving the current needs Rs doubled (2 Ru in parallel, bank halved) or a different output common mode.
- Cause, zero: at 1.0 V input common mode the nfet_01v8 pair (Vt about 0.75 V with body effect) leaves 0.22 V across each tail. The tails sit near triode: about 0.5 kOhm shunts Rs/2 (zero about 20 % up) and about 0.5 pF of drain junction and overlap loads the source node (zero about 13 % down). They cancel at tt only. The headroom also forces gm/Id near 14, hence gm*Rs/2 near 4.5 and the high peaking.
- The shunt error is (Rs/2)*I/VA, about 0.5 V/VA, whatever the impedance level: scaling Rs fixes the current, not the zero. Tail headroom fixes the zero: a higher input common mode (about 1.2 V) or a low-Vt pair.
- Kept for now: balance code 14 at tt, 6 at ss, 27 at ff (fitted zero nearest 298 MHz), so the code range still covers the corners.
- Fixed in the second round: input common mode 5/7 vdd from the term (1.22 V at ss), a low-Vt pair and cascoded tails:
  0.44 V or more across each tail at every corner and crossing, tail output resistance 120 x Rs/2 or more, 2.04 to 2.84 mA,
  source-node parasitics 2.0 to 4.9 % of Cside at the balance codes (benches/ctle_ac.sp, schematic).
