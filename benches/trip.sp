Trip point of stage 7 inside the ulvro ring, with the loop broken at o6

* Vf forces o6, so stage 6 drives into a source and the loop is broken there; stage 7 reads o6 and drives
* o7, loaded by stage 8 as in the running ring. o6 ramps from 0 to VDD in 100 s and back to 0 in 100 s, and
* the run takes time steps of at most 100 ms, so each direction is a sweep of o6 in steps of at most
* VDD/1000. The deck writes o6, o7 and VDD at every step to sweep.dat; ulvro/trip.py finds the balance
* point of each direction, where o7 equals o6, and prints the figures. benches/gain.sp makes the same ramp.
*
* The sweep is a slow ramp and not a .dc sweep. signoff runs ngspice in HSPICE compatibility, where a .dc
* sweep solves every point from a cold start. In the bulk-driven ring every body is a ring net, so the
* stages after o7 load the nets before them, and near the balance the broken loop also has unstable
* equilibria, in which o7 to o5 all sit near mid-supply; cold starts landed on these at some points and on
* the stable solution at others. A ramp goes from one time step to the next as the circuit does. At VDD per
* 100 s, o7 moves about five times as fast as o6, so some 100 fF of net charge with about 0.5 fA, against
* stage currents of picoamperes. doc/benches.md gives the runs.
*
* The ramp is integrated by Gear's second-order method. On this quasi-static ramp it took 12 to 45% fewer
* Newton iterations than the trapezoidal rule on mismatch samples 1 to 3 of the bulk-driven ring, and 21 to
* 22% fewer on those of the classic ring, with the same offsets within 0.01 uV (doc/benches.md, Trip and
* gain, gives the runs). benches/gain.sp keeps the trapezoidal rule.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vf o6 0 dc 0 PWL(0 0 100 {vdd} 200 0)
Xdut vdd vss o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 ulvro

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option method=gear
tran 100m 200 0 100m
wrdata sweep.dat v(o6) v(o7) v(vdd)
.endc

.end
