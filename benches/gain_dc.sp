Gain of stage 7 inside the ulvro ring at its balance point by .dc sweeps of o6, a second reading of benches/gain.sp

* Vf forces o6 and breaks the loop there, and stage 7 drives o7, loaded by stage 8, as in benches/gain.sp.
* A coarse .dc sweep of o6 from 0 to VDD in steps of VDD/20 finds the balance, where o7 falls under o6, and a
* fine sweep up in steps of VDD/1000 runs ten steps either side of it. The fine sweep goes to fine.dat, and
* tests/test_gain_dc.py takes its slope at the balance as ulvro/gain.py takes gain_dc from the ramp.
*
* Under ngbehavior=hsa, as signoff runs ngspice, every .dc point is solved from a cold start with gmin
* stepping, 0.2 to 0.4 CPU-s a point on the extracted ring, so only the window around the balance is swept at
* VDD/1000. The classic ring's o7 has one solution at each o6, so the cold starts land on it. In the
* bulk-driven ring they do not, which is why the benches take a ramp (doc/benches.md).
Vdd vdd 0 {vdd}
Vss vss 0 0
Vf o6 0 0
Xdut vdd vss o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 ulvro
.dc Vf 0 {vdd} {vdd/20}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run

* THE BALANCE OF THE COARSE SWEEP: ITS POINTS WITH O7 OVER O6, COUNTED, END AT THE STEP THAT HOLDS IT
let over = v(o7) gt v(o6)
let k = floor(mean(over) * length(over) + 0.5) - 1
let x0 = v(o6)[k]
let x1 = v(o6)[k + 1]
let g0 = v(o7)[k] - x0
let g1 = v(o7)[k + 1] - x1
let step = v(vdd)[0] / 1000
let centre = step * floor((x0 + (x1 - x0) * g0 / (g0 - g1)) / step + 0.5)
let low = centre - 10 * step
let high = centre + 10 * step
set low = "$&low"
set high = "$&high"
set step = "$&step"

* THE FINE SWEEP
dc Vf $low $high $step
wrdata fine.dat v(o6) v(o7) v(vdd)
.endc

.end
