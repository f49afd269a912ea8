* wirecap fixture: a card that signoff's extracted netlist never holds
.option scale=1e-6
.subckt option o1 o2
Cw0 o1 o2 1f
.ends option
