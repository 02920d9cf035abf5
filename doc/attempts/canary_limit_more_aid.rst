Canary limit: more aid pull-downs
=================================

Row: hold_canary_limit.

Tried: 12 and then 16 aid pull-downs on q in place of four.

Result: the ss nominal limit reached 330 and 340 mV, but the sf limit rose to
500 and 520 mV. Design notes, section "Canary", entry "Canary
limit below code 1 at ss and tt".
