Trip point of a Schmitt-trigger stage at each N unit width, VDD = 60 mV

* ulvro/balance.py types stages.spice into the run folder. It holds the
* stage's fingers at every width, each stage on an output of its own, and
* all of them read the one input.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include stages.spice

Vdd vdd 0 0.06
Vss vss 0 0
Vin in 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
dc Vin 0 0.06 0.0001
wrdata trip.dat all
.endc

.end
