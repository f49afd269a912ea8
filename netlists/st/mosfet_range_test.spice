* mosfet_range_test: hand-written, one line per finger of tests/cases/mosfet_range.json; dummies left out (LVS drops them)
.subckt mosfet_range_test d1 g1 s1 d2 g2 s2 d3 g3 s3 d4 g4 s4 d5 g5 s5 d6 g6 s6 d7 g7 s7 d8 g8 s8 d9 g9 s9 d10 g10 s10 vdd vss
XM1_1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XM2_1 d2 g2 s2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XM2_2 d2 g2 s2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XM3_1 d3 g3 s3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.425 L=0.5
XM4_1 d4 g4 s4 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.5
XM4_2 d4 g4 s4 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.5
XM4_3 d4 g4 s4 vss sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.5
XM5_1 d5 g5 s5 vss sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.5
XM5_2 d5 g5 s5 vss sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.5
XM6_1 d6 g6 s6 vss sky130_fd_pr__nfet_01v8_lvt W=0.795 L=0.5
XM6_2 d6 g6 s6 vss sky130_fd_pr__nfet_01v8_lvt W=0.795 L=0.5
XM7_1 d7 g7 s7 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XM7_2 d7 g7 s7 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XM7_3 d7 g7 s7 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XM7_4 d7 g7 s7 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XM8_1 d8 g8 s8 vdd sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.5
XM8_2 d8 g8 s8 vdd sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.5
XM8_3 d8 g8 s8 vdd sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.5
XM9_1 d9 g9 s9 vdd sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.5
XM10_1 d10 g10 s10 vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XM10_2 d10 g10 s10 vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XM10_3 d10 g10 s10 vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XM10_4 d10 g10 s10 vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
.ends
