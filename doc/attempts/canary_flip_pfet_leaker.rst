Canary flip: pfet leaker and pull-up
====================================

Row: hold_canary_flips (the transient canary search fails at some code).

Tried: a canary whose leaker and pull-up were pfet_01v8 devices, and then a
diode-connected nfet leaker returned to the wordline.

Result: no flip within 6 us at ss at any VDDL with the pfet leaker, since
pfet subthreshold currents at 0 C and 0.3 V are femtoamperes. The diode
leaker gave flat static limits (360 to 505 mV) but still no flip within 8 us,
even at tt. Design notes, section "Canary cell", entry "No flip at the cold
corners".
