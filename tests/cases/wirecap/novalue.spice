* wirecap fixture: a capacitor without its value
.subckt novalue a b
C1 a b
.ends novalue
