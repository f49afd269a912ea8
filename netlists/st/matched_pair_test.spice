* matched_pair_test: a pair of nfet_01v8_lvt, four 2 um fingers each, sources on s, dummies left out (LVS drops them)
.subckt matched_pair_test d1 d2 g1 g2 s vss
XMA_1 d1 g1 s vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMA_2 d1 g1 s vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMA_3 d1 g1 s vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMA_4 d1 g1 s vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMB_1 d2 g2 s vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMB_2 d2 g2 s vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMB_3 d2 g2 s vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMB_4 d2 g2 s vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
.ends
