# rotator: control voltage on the starving gates stalls the line near lock

- Failed: vctrl straight onto the NMOS starving gates (PMOS from a replica) locked at tt near 0.93 V with the line
  stalling at 0.9 V, and the delay changed by about 1.2 ps/mV near lock.
- Cause: near threshold the stage current, and so the delay, is exponential in vctrl.
- Fix: a degenerated voltage-to-current stage (MRN with 5 kOhm) mirrored 1:2 into both starving rails: four stages
  span 430 ps at ss at full current and 262 ps at ff; lock near 1.0 V (ff) to 1.15 V (ss).
