* st_stage: classic 6T Schmitt-trigger stage, fingers in the layout's order ABCAACBA, dummies left out
.subckt st_stage in out vdd vss
* N ROW (finger 27.5 um)
XMN0A x in vss vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XMN1A out in x vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XMN2A x out vdd vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XMN0B vss in x vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XMN0C x in vss vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XMN2B vdd out x vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XMN1B x in out vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
XMN0D vss in x vss sky130_fd_pr__nfet_01v8_lvt W=27.5 L=0.5
* P ROW (finger 1.68 um)
XMP0A y in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP1A out in y vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP2A y out vss vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP0B vdd in y vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP0C y in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP2B vss out y vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP1B y in out vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XMP0D vdd in y vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
.ends
