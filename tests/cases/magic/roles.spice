* Port roles of a two-level schematic: an inverter used by a buffer, a pass device and a subcircuit from elsewhere
.subckt inverter a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
.ends

.subckt buffer in out vdd vss
+ tap pass elsewhere
X1 in mid vdd vss inverter
X2 mid out vdd vss inverter
XMT pass in tap vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
X3 elsewhere vss not_in_this_file
.ends
