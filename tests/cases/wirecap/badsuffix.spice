* wirecap fixture: a capacitor with an unknown scale suffix
.subckt badsuffix a b
C1 a b 1.2q
.ends badsuffix
