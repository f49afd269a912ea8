* wirecap fixture: a capacitor after the .ends
.subckt outside o1 o2
Cw0 o1 o2 1f
.ends outside
Cw1 o1 o2 1f
