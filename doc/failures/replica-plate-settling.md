# replica: sampling plates not settled at ss

- Failed: at ss, 125 C, the decision at code 2 read 1 with Vc 17.5 mV below Vr (offset -17.5 mV).
- Cause: plate A starts at vc = 0 after a cycle without charge and must reach Vr (0.52 V) through
  W=0.5 plate and reset switches (several kOhm at ss with body effect) plus R1: a 4 to 5 ns time
  constant, not settled in rst + chg. The lag was stored on CA as if it were signal.
- Fix: plate-to-vr and input reset switches at W=2 and CA, CB back to 4 Cm; offset at ss now 0.0 mV.
