* wirecap fixture: a negative capacitance
.subckt negative o1 o2
Cw0 o1 o2 1f
Cw1 o1 o2 -0.25f
.ends negative
