* wirecap fixture: an instance with a bare word among its parameters
.subckt instance o1 vdd vss
X0 vdd o1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=27.025 garbled l=0.5
Cw0 o1 vss 1f
.ends instance
