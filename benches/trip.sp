Trip point of stage 7 inside the ulvro ring, with the loop broken at o6

* Vf forces o6, so stage 6 drives into a source and the loop is broken there; stage 7 reads o6 and drives
* o7, loaded by stage 8 as in the running ring. o6 ramps from 0 to VDD in 10 s and back to 0 in 10 s, and
* the run takes time steps of at most 10 ms, so each direction is a sweep of o6 in steps of at most
* VDD/1000. The deck writes o6, o7 and VDD at every step to sweep.dat; ulvro/trip.py finds the balance
* point of each direction, where o7 equals o6, and prints the figures. benches/gain.sp makes the same ramp.
*
* The sweep is a slow ramp and not a .dc sweep. signoff runs ngspice in HSPICE compatibility, where a .dc
* sweep solves every point from a cold start with the full operating-point ladder. In the bulk-driven ring
* every body is a ring net, so the stages after o7 load the nets before them, and near the balance the
* broken loop has equilibria in which o7 to o5 all sit near mid-supply; cold starts land on these at some
* points and on the stable solution at others (at tt without mismatch, o6 = 52.8 mV gave o7 = 50.9 mV
* with every later net near 51 mV, where a cold start at 52.7 mV gave 55.8 mV with the later nets at the
* rails), and each point took about 0.5 CPU-s. A ramp goes from one step to the next as the circuit does.
* At VDD/10 s the currents that charge the ring's nets are about 5 fA against the stage's pA to nA, and
* the balance points of the two directions of one run lie within 0.03 mV of each other on both rings.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vf o6 0 dc 0 PWL(0 0 10 {vdd} 20 0)
Xdut vdd vss o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 ulvro

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10m 20 0 10m
wrdata sweep.dat v(o6) v(o7) v(vdd)
.endc

.end
