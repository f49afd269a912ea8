* wirecap fixture: a subcircuit without its .ends
.subckt noends o1 o2
Cw0 o1 o2 1f
