* router_test: eight met1 and met2 track pairs, each joined by one via, each net on the gate of one nfet
* whose source, drain and body are vss, so that a short between two tracks shows in LVS
.subckt router_test n1 n2 n3 n4 n5 n6 n7 n8 vss
XM1 vss n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.64
XM2 vss n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.64
XM3 vss n3 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.64
XM4 vss n4 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.64
XM5 vss n5 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.64
XM6 vss n6 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.64
XM7 vss n7 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.64
XM8 vss n8 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.64
.ends
