* wirecap fixture: a capacitance of zero, just past the least positive one
.subckt zero o1 o2
Cw0 o1 o2 0
.ends zero
