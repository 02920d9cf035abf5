Canary limit: wider devices
===========================

Row: hold_canary_limit.

Tried: every canary width doubled, to cut the canaries' mismatch, which
spreads the 16 canaries' limits over 60 to 80 mV.

Result: the spread of limits shrank, but q and qb took about 11 and 18 fF
more gate, and the fs flip one code past the limit slowed from 3 us to 14 to
36 us. Design notes, section "Canary", entry "Wider devices for matching
slowed the flip".
