nfet_01v8_lvt in weak inversion, one finger, for the fit of the ACM parameters

* The fit generator sets the finger width on the .param line. Voltages are
* to ground, and the body is at 0 V except where it is tied to the gate.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param wf = 27.5

* FIT GRID: GATE AND DRAIN SWEPT, SOURCE STEPPED, BODY ON 0 OR ON THE GATE
Vg g 0 0
Vd d 0 0
Vs s 0 0
Xfixed dfixed g s 0 sky130_fd_pr__nfet_01v8_lvt W={wf} L=0.5 nf=1
Xtied dtied g s g sky130_fd_pr__nfet_01v8_lvt W={wf} L=0.5 nf=1
Vfixed dfixed d 0
Vtied dtied d 0

* THRESHOLD SWEEP AT VDS = PHI_T/2 (27 C)
Vgt gthr 0 0
Vdt dthr 0 0.012933
Xthreshold dthr gthr 0 0 sky130_fd_pr__nfet_01v8_lvt W={wf} L=0.5 nf=1

* CHECK POINTS, EACH ON SOURCES OF ITS OWN (G, S, D, B IN MV)
* a: 30, 0, 14, 0   b: 30, 14, 60, 0   c: 30, 14, 30, 30 (body on the gate's voltage)
Vga gate_a 0 0.030
Vsa source_a 0 0
Vda drain_a 0 0.014
Vba body_a 0 0
Xa drain_a gate_a source_a body_a sky130_fd_pr__nfet_01v8_lvt W={wf} L=0.5 nf=1
Vgb gate_b 0 0.030
Vsb source_b 0 0.014
Vdb drain_b 0 0.060
Vbb body_b 0 0
Xb drain_b gate_b source_b body_b sky130_fd_pr__nfet_01v8_lvt W={wf} L=0.5 nf=1
Vgc gate_c 0 0.030
Vsc source_c 0 0.014
Vdc drain_c 0 0.030
Vbc body_c 0 0.030
Xc drain_c gate_c source_c body_c sky130_fd_pr__nfet_01v8_lvt W={wf} L=0.5 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=8

foreach vs 0 0.01 0.02 0.03 0.04 0.05
  alter Vs dc = $vs
  dc Vg 0 0.06 0.005 Vd 0 0.06 0.005
  let gate = v(g)
  let source = v(s)
  let drain = v(d)
  let fixed = -i(Vfixed)
  let tied = -i(Vtied)
  wrdata grid.dat gate source drain fixed tied
end

dc Vgt 0 0.9 0.002
let gate = v(gthr)
let current = -i(Vdt)
let drain = v(dthr)
wrdata threshold.dat gate drain current

op
let a_vg = v(gate_a)
let a_vs = v(source_a)
let a_vd = v(drain_a)
let a_vb = v(body_a)
let a_id = -i(Vda)
let b_vg = v(gate_b)
let b_vs = v(source_b)
let b_vd = v(drain_b)
let b_vb = v(body_b)
let b_id = -i(Vdb)
let c_vg = v(gate_c)
let c_vs = v(source_c)
let c_vd = v(drain_c)
let c_vb = v(body_c)
let c_id = -i(Vdc)
wrdata check.dat a_vg a_vs a_vd a_vb a_id b_vg b_vs b_vd b_vb b_id c_vg c_vs c_vd c_vb c_id
.endc

.end
