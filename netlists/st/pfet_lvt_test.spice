* pfet_lvt_test: one pfet_01v8_lvt, four 1 um fingers, dummies left out (LVS drops them)
.subckt pfet_lvt_test d g vdd
XM1 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XM2 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XM3 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XM4 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
.ends
