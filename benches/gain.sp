Gain of stage 7 inside the ulvro ring at its balance point, with the loop broken at o6

* The ramp of benches/trip.sp, made the same way in the same run: Vf forces o6, stage 7 drives o7, loaded
* by stage 8, and o6 ramps from 0 to VDD in 100 s and back in 100 s, in time steps of at most 100 ms (that
* deck says why a ramp and not a .dc sweep). The balance of the ramp up, interpolated across the step where
* o7 falls under o6, is the operating point of an .ac run at 1 Hz with 1 V on Vf, so that o7's value is the
* stage's small-signal gain. The deck writes sweep.dat as benches/trip.sp does, and the bias, o7 at that
* operating point and o7's .ac value to gain.meas; ulvro/gain.py reads both and prints the figures.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vf o6 0 dc 0 ac 1 PWL(0 0 100 {vdd} 200 0)
Xdut vdd vss o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 ulvro

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 100m 200 0 100m
wrdata sweep.dat v(o6) v(o7) v(vdd)

* THE BALANCE OF THE RAMP UP: ITS POINTS WITH O7 OVER O6, COUNTED, END AT THE STEP THAT HOLDS IT
let over = (v(o7) gt v(o6)) * (time le 100)
let k = floor(mean(over) * length(over) + 0.5) - 1
let x0 = v(o6)[k]
let x1 = v(o6)[k + 1]
let g0 = v(o7)[k] - x0
let g1 = v(o7)[k + 1] - x1
let bias = x0 + (x1 - x0) * g0 / (g0 - g1)
set bias = "$&bias"

* THE .AC RUN AT THAT BALANCE
alter Vf dc = $bias
op
let out = v(o7)
echo "bias $bias" > gain.meas
echo "out $&out" >> gain.meas
ac lin 1 1 1
let frequency = real(frequency)
let re = real(v(o7))
let im = imag(v(o7))
echo "frequency $&frequency" >> gain.meas
echo "re $&re" >> gain.meas
echo "im $&im" >> gain.meas
.endc

.end
