* centroid_test: a 4:2:2 bank of nfet_01v8_lvt of 2 um fingers on one gate, dummies left out
.subckt centroid_test d1 d2 d3 g vss
XMA_1 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMA_2 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMA_3 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMA_4 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMB_1 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMB_2 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMC_1 d3 g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMC_2 d3 g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
.ends
