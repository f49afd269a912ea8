* tub_pair_test: two nfet_01v8_lvt in two tubs of one dnwell, each body tied to its own gate, two 1 um fingers each, dummies left out (LVS drops them)
.subckt tub_pair_test d1 g1 d2 g2 vdd vss
XM1_1 d1 g1 vss g1 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XM1_2 d1 g1 vss g1 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XM2_1 d2 g2 vss g2 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XM2_2 d2 g2 vss g2 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
.ends
