# CTLE layout: the first bias block failed Magic's DRC (91 errors)

- Failed: Magic's full rules on the first drawing of the bias block: 80 of poly.9 (the RB resistors' heads 0.17 um from
  their substrate ring, against 0.48), 10 of met1.2 and 1 of met1.1.
- Cause: the RB ring's top bar was placed from the resistor bodies' length, not from the heads' outer poly edge (3.83 um
  from the resistor's centre). MB's gate pad was tied to its drain strip with metal1 drawn past the kit's pad, whose
  metal1 reaches lower than the 0.23 um pad assumed, leaving a 0.01 um slit; and the vss bridge to the tail ring met
  the bias ring at one corner only.
- Fix: the ring clears the heads by 0.58 um; MB's gate goes up and over on metal3 to the vcas track, where its drain
  already lands (the diode closes on the track); the bridge overlaps the ring's bar.
