* wirecap fixture: two subcircuits, where Magic writes one cell
.subckt first o1 o2
Cw0 o1 o2 1f
.ends first
.subckt second o1 o2
Cw0 o1 o2 1f
.ends second
