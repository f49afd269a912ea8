* wirecap fixture: a capacitor with a multiplier, which Magic never writes
.subckt multiplier o1 o2
C1 o1 o2 0.25f m=4
.ends multiplier
