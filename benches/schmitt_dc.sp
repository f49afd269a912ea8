Two-inverter Schmitt trigger swept by .dc up and down, to show how ngbehavior=hsa solves a .dc sweep

* Two inverters of the kit's 1.8 V fets in series, fed from in through R1, with R2 from out back to their
* input a. The trigger switches where a crosses the first inverter's threshold, near 1.23 V on the way up and
* 0.53 V on the way down. Between the two it has three solutions: out at either rail, and an unstable one with
* a at the threshold and out moving against in. Each sweep writes in, a and out; tests/test_schmitt_dc.py runs
* the deck with and without ngbehavior=hsa.
Vdd vdd 0 1.8
Vin in 0 0
R1 in a 10k
R2 out a 20k
XN1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN2 out b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc Vin 0 1.8 10m
wrdata up.dat v(in) v(a) v(out)
dc Vin 1.8 0 -10m
wrdata down.dat v(in) v(a) v(out)
.endc

.end
