* wirecap fixture: a capacitor with a second value
.subckt twovalues o1 o2
C1 o1 o2 0.25f 0.5f
.ends twovalues
