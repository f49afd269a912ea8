* mirror_test: a 1:4 pfet_01v8_lvt mirror of 2 um fingers, two in the reference and eight in the output, dummies left out
.subckt mirror_test d g vdd
XMREF_1 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMREF_2 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMD_1 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMD_2 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMD_3 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMD_4 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMD_5 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMD_6 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMD_7 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMD_8 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
.ends
