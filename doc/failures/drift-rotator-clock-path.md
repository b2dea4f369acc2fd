# drift: the rotator's delay outside its loop moves the sampling instant over the ramp

- Failed: bench drift at tt (`signoff sim signoff/whipcord.toml drift --corner tt`, the model's clock path as the
  lane's): 43970 PRBS31 errors in 100,662,720 bits (the RTL checker; the model's own count 43968), least noiseless
  margin -16.3 mV. Without the rotator's change the same bench gave 0 errors and 22.9 mV (CI run of aebf629).
- Cause: the delay-locked line holds only its own span to half a period. The rotator's delay from the pins' ck0 to
  ck0r at code 0 (locked, with its clkbufs and loads) was 667.1, 576.8 and 522.2 ps at -40 C 1.71 V, 42.5 C 1.80 V
  and 125 C 1.89 V at tt: the input inverters, tap inverters, multiplexers, interpolator and output latch follow the
  supply (bench rotator: -15.4 ps per 10 mV at tt). The sampling instant moves 145 ps earlier along the ramp while
  the data's eye stays, and the eye at the hot end is 283 ps wide around an instant 62 ps before the clkbuf's.
  The model had taken clock_to_sample from the slicer run, whose clkbufs the pins drive directly.
- Fix of the bench: the drift locks the rotator at each point and moves clock_to_sample by its delay change
  (whipcord/drift.py, lane_clock_path). Fix of the circuit: not found. Three recorded attempts on edited copies
  of the netlist (doc/attempts/drift_errors-1..3.md): the path current-limited from the line's bias drifted
  more (-160.1 against -151.1 ps over 180 mV at tt, 27 C); a fixed supply for the rotator left -47.5 to
  -120.0 ps to temperature and lost the lock at ss, -40 C; a path 193 ps faster drifted 15 ps less at tt and lost
  the lock at ss, -40 C. At ss the drift splits into the interpolator's mixing edge (-74.9 ps), the chain from
  x0 to ck0r (-80.4) and the tap inverter, pass gates and buffer (-54.1). The schematic stands; rows
  drift_errors, drift_bits and drift_ber stand in signoff/pending.
- Supply against temperature (the rotator and its clkbufs alone, locked at code 0, tt, by hand with
  blocks.rotator_lock): ck0r 667.1 ps at -40 C 1.71 V, 514.2 at -40 C 1.89 V, 632.7 at 125 C 1.71 V and 522.2
  at 125 C 1.89 V. The supply moves it by -153 and -110 ps over 180 mV, the temperature by -34 and +8 ps over
  165 C at vdd's own levels. Below vdd the temperature weighs more: on a fixed 1.62 V it leaves 73.6 ps and
  on 1.55 V 120.0 ps of the ramp's 144.9 (attempt 2).
