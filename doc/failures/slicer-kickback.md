# slicer: kickback moves the outer thresholds (pending)

- Failed: with the plain tail-clocked StrongARM (input drains on the latch nodes), six slicers on a 200 Ohm per side node read a +160 mV reference as above 200 mV at tt (correct with the inputs driven stiffly). Neutralising dummies (half-width devices from each input to the opposite drain) only reached 190 mV.
- Cause: at the clock edge each input device forms its channel and its drain falls 1.8 V; both draw a charge proportional to the input, so the three slicers of a phase attenuate the input differential by about a fifth during their own decision. The reference pins sit on 200 fF and are barely disturbed, so the error is a gain error that grows with the threshold.
- Fix so far: cascodes at vdd hold the pair drains near 1.2 V while deciding (kick at the other phase's instant 0.5 mV at tt, 0.4 mV at ss). The self-kick remains: +160 mV still reads about 185 to 190 mV at tt, and the 170/150 mV check fails.
- Tried: clock switches in the drains with grounded sources, so the channels stay formed. The kick and the threshold were right (2.5 mV, 160 to 165 mV), but the offset became far too large (see slicer-offset-drain-switch.md). Dummy channels switched by clk made the threshold error worse.
- Next: a slicer input with a lower source impedance (a source follower or preamp shared by the three slicers of a phase), or a smaller pair once the offset has margin.
- Now: the gain error is sized into the pairs instead (eleven reference fingers against ten); see slicer-source-kick-ratio.md. The kick at the other phase's instant is 0.06 mV (tt) and 0.43 mV (ss) with the CTLE at rest as the source (benches/slicer_tb.sp).
