# bias: nfet_01v8 W=0.42 L=20 fails the ss model check

- Failed: a W=0.42 L=20 nfet_01v8 weak pull-down stopped the ss run: "Fatal: Pclm = -0.0043 is not positive"
  (BSIM4 parameter check, nshort_model.41); tt and ff ran.
- Cause: the ss bin's Pclm goes negative at this length; the kit is not characterised there.
- Fix: two W=0.42 L=10 in series (about 2 to 4 uA at 1.8 V over the corners), which every corner accepts.
