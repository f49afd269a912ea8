* wirecap fixture: a line that is no SPICE statement
.subckt junk o1 o2
Cw0 o1 o2 0.25f
#@! garbled
.ends junk
