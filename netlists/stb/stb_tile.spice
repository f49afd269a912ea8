* stb_tile: tile k of the bulk-driven ring, every gate and body on ring net o (ok), one line per finger in the layout's order, dummies left out
* o is ok, onext is o(k+1), x and y are stage k's inner nodes, xnext and ynext those of stage k+1
.subckt stb_tile o onext x xnext y ynext vdd vss
* N ROW IN THE TUB: N2 OF STAGE K AT BOTH ENDS, N1 N0 N0 N0 N0 N1 OF STAGE K+1 FOUR TIMES BETWEEN
XMN2_1 x o vdd o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN2_2 vdd o x o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN2_3 x o vdd o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN2_4 vdd o x o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN1_1 xnext o onext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_1 vss o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_2 xnext o vss o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_3 vss o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_4 xnext o vss o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN1_2 onext o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN1_3 xnext o onext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_5 vss o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_6 xnext o vss o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_7 vss o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_8 xnext o vss o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN1_4 onext o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN1_5 xnext o onext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_9 vss o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_10 xnext o vss o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_11 vss o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_12 xnext o vss o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN1_6 onext o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN1_7 xnext o onext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_13 vss o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_14 xnext o vss o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_15 vss o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN0_16 xnext o vss o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN1_8 onext o xnext o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN2_5 x o vdd o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN2_6 vdd o x o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN2_7 x o vdd o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
XMN2_8 vdd o x o sky130_fd_pr__nfet_01v8_lvt W=16.75 L=0.5
* P ROW IN THE N-WELL: P2 OF STAGE K AT BOTH ENDS, P1 P0 P0 P0 P0 P1 OF STAGE K+1 BETWEEN
XMP2_1 y o vss o sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP1_1 ynext o onext o sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP0_1 vdd o ynext o sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP0_2 ynext o vdd o sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP0_3 vdd o ynext o sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP0_4 ynext o vdd o sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP1_2 onext o ynext o sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP2_2 vss o y o sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
.ends
