Canary flip: aid scaled by 100
==============================

Row: hold_canary_flips.

Tried: the CAL-gated aid scaled up a hundredfold, one nfet_01v8_lvt 42 um
wide on q.

Result: still no flip within 40 us at ss and 18 to 34 us at tt, while the sf
limit rose by about 120 mV. An aid fast enough at ss would have to be about
10^4 times the cells' own leakage and would move the limit by about 320 mV.
Design notes, section "Canary", entry "Flip too slow at ss, tt and sf".
