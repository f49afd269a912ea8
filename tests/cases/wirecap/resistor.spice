* wirecap fixture: a resistor with a second value
.subckt resistor o1 o2
Cw0 o1 o2 1f
Rfloat0 o2 0 1e15 1e15
.ends resistor
