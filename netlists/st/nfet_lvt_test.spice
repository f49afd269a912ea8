* nfet_lvt_test: one nfet_01v8_lvt, four 1 um fingers, dummies left out (LVS drops them)
.subckt nfet_lvt_test d g vss
XM1 d g vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XM2 d g vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XM3 d g vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XM4 d g vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
.ends
