Canary limit: single high-threshold pull-up
===========================================

Row: hold_canary_limit (lowest canary static limit at least 327 mV).

Tried: a single pfet_01v8_hvt as the pull-up that holds the canary's one.

Result: the ss nominal limit rose from 290 to 310 mV, still under 327 mV.
Design notes,
section "Canary", entry "Canary limit below code 1 at ss and tt".
