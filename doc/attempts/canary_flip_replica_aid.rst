Canary flip: aid mirrored from a replica
========================================

Row: hold_canary_flips.

Tried: a pfet mirror fed by a replica of the canary's qb pull-down, gate on
VDDL, putting a fixed fraction of that device's current into qb.

Result: the hold margin stayed at 10 to 50 mV from 0.2 to 0.7 V, the limit
was a knife edge (150 to 390 mV nominal over the corners for one ratio), and
no canary flipped within 40 us at ss or fs. Design notes, section "Canary",
entry "Aid mirrored from a replica of the holding pull-down".
