pfet_01v8_lvt current per um of width against finger width

* Corner is the last word on the .lib line, and ngspice expands $PDK_ROOT
* from the environment itself.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* BIAS
Vsource s 0 0.15
Vgate g 0 0

* ONE FINGER PER WIDTH
* The drain of each device has its own 0 V source so that the drain
* current is read without the well junction leakage.
X1p68 d1p68 g s s sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1
X3p36 d3p36 g s s sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.5 nf=1
X6p72 d6p72 g s s sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.5 nf=1
X10 d10 g s s sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1
Vdrain1p68 d1p68 0 0
Vdrain3p36 d3p36 0 0
Vdrain6p72 d6p72 0 0
Vdrain10 d10 0 0

.control
set num_threads=1
op

* CURRENT PER UM IN NA
let ip_per_um_1p68 = i(Vdrain1p68) / 1.68 * 1e9
let ip_per_um_3p36 = i(Vdrain3p36) / 3.36 * 1e9
let ip_per_um_6p72 = i(Vdrain6p72) / 6.72 * 1e9
let ip_per_um_10 = i(Vdrain10) / 10 * 1e9
print ip_per_um_1p68 ip_per_um_3p36 ip_per_um_6p72 ip_per_um_10
.endc

.end
