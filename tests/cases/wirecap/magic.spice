* wirecap fixture: every statement of signoff's extracted netlist, with the least capacitance just above zero
* magic, extracted by Magic
.global vpwr
.subckt magic o1 o2 vdd vss
X0 vdd o1 x1 vss sky130_fd_pr__nfet_01v8_lvt ad=3.7835 pd=27.305 as=491.85501 ps=3.54965k w=27.025 l=0.5
X1 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.9408 pd=7.28 as=0 ps=0 w=3.36 l=0.5
Rw0 o1 x1 12.5
Cw0 o1 o2 1e-21
Cw1 o1 vdd 9.7679e-15
Cw2 o2 vss 1.98918e-14
Cw3 vdd x1 1.06953e-14
Cw4 vss x2 2.5e-16
Rfloat0 x2 0 1e15
Rsubstrate untied_substrate 0 1m
.ends magic
