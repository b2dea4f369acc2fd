# CTLE bank layout: n-well notches along the predecoder

- Failed: Magic DRC (full) of the bank: nwell.2a and hvi.5 errors on 0.03 um slivers beside each pfet of the
  predecoder.
- Cause: the kit's pfet generator draws its own well 0.73 um below the device's centre, 0.03 um lower than the
  drawn n-well strip, leaving a notch beside every pfet.
- Fix: the predecoder's n-well strip starts at y 5.6 um, below every device well.
