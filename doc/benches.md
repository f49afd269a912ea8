# Benches of the ring

Signoff runs three benches of `ulvro`, each a plain ngspice deck under `benches/` with a post script in `ulvro/`. It runs them on the extracted classic ring (`-D variant=st`), and on the bulk-driven ring's schematic (`-D variant=stb`) until that ring is laid out (the rows' `/schematic` items). The corners, supplies and sample counts are the locked rows' (`signoff/ulvro.limits.toml`).

| bench | forces | measures | figures | rows |
|---|---|---|---|---|
| `startup` (`benches/startup.sp`, `ulvro.startup`) | VDD ramps from 0 in 10 us with every net at 0; a 100 pA, 10 us pulse into `o1` | every ring net until each has crossed VDD/2 twelve times with one pulse running round the ring, or 400 ms | `swing_ratio`, `started`, `pulses`, `freq_hz`, `supply_ua`, `freq_agree_pct` | `start_150mv`, `mismatch_start_150mv`, `current_150mv`, `freq_agreement`, `start_80mv`, `frequency_150mv` |
| `trip` (`benches/trip.sp`, `ulvro.trip`) | `o6`, by a source that breaks the loop there, ramped from 0 to VDD in 100 s and back in 100 s, in time steps of at most 100 ms | `o7`, stage 7's output, loaded by stage 8 | `offset_mv`, and `hysteresis_mv` when the two directions balance more than two steps apart | `trip_sigma_100mv` |
| `gain` (`benches/gain.sp`, `ulvro.gain`) | the same ramp in the same run, then `o6` at the balance of the ramp up with 1 V of `.ac` | `o7` along the ramp, and its `.ac` value at 1 Hz | `gain_dc`, `gain_ac`, `gain_agree_pct`, `gain_sense`, `gain_phase_deg`, `gain_step_mv` | `gain_100mv`, `gain_agreement`, `gain_sense` |

## Start-up

The bench and its post script are described in `doc/sizing.md` (the start-window study runs the same deck). `swing_ratio` is the least peak-to-peak swing of the thirteen ring nets in the window over VDD, so a weak stage shows even when the rest of the ring toggles.

### Higher modes at start

A ring of thirteen inverting stages can also run with three (or five) pulses going round it at once, at about three times the fundamental frequency. We count the pulses at each sample as the neighbouring ring net pairs that sit on the same side of VDD/2. The count is odd, 1 in the fundamental mode and 3 in the next. It also reads 3 for a moment in the fundamental mode, while an edge is between two stages and the next stage crosses VDD/2 before its input does. In the classic ring at sf this holds 70% of the time, in stretches of 1.3 ms between dips to 1 of about 0.5 ms (a run of the deck at aa6aab0 outside signoff, with signoff's deck header). In a higher mode the count falls to 1 only when two of its pulses meet and vanish together, which ends that mode.

The deck counts crossings from t1, the kick at first, and the window starts at the sixth crossing after t1 on the last net to make it. The window is kept only when the count has read 1 at some sample after the kick and at or before the window's start, and reads 1 at some sample of the window, so that the ring ran in its fundamental mode before the window began and still does in it. Otherwise the window is dropped, and t1 becomes the first sample with one pulse after the dropped window's start. The run goes on, still counted in crossings, until a window is kept or the run reaches the cap. `pulses` is the least count in the window. A ring still in a higher mode at the cap prints `pulses` of 3 or more and `started = 0`, and no frequency or agreement. A ring that starts in its fundamental mode keeps its first window, so its run is as long as before.

A first form of this deck (aa6aab0) counted from the first sample with one pulse in every run. It lengthened the slow runs by the time the ring takes to settle, 25 ms of 166 ms at sf, and it took the window's start by a `.meas` whose `td` held t1 to six digits only, so that a count could start one crossing late. The bulk-driven ring's signoff run then refused its fs run and 8 of its 40 tt samples with the post script's window check. The deck now finds the window's start on the steps that its stop counts.

Before aa6aab0 the count started at the kick. Mismatch sample 612320006 of a fresh draw (`signoff sim signoff/ulvro.toml startup trip --corner tt --samples 40 --seed 20261232`) came up with three pulses, and the bench printed `freq_hz = 1719.03` and `supply_ua = 0.00655` from a window in that mode. Two of the 40 samples that CI runs do the same:

| sample (seed) | three pulses until | old deck `freq_hz` | now: t1 | now: `freq_hz` | now: run ends at |
|---|---|---|---|---|---|
| 15 | 8.01 ms | 1614.07 | 8.013 ms | 510.90 | 20.0 ms |
| 34 | 4.93 ms | 1570.70 | 4.933 ms | 521.94 | 18.0 ms |
| 612320006 | 4.32 ms | 1719.03 (from the draw above) | 4.323 ms | 519.66 | 16.0 ms |

The old deck's figures of samples 15 and 34 come from runs of the deck of bd9c76d with signoff's header and seed, outside signoff. The times at which three pulses end come from runs of the same samples to 100 ms with steps of at most 2 us, also outside signoff; they dropped to one pulse and stayed there until 100 ms. The other figures come from `signoff sim signoff/ulvro.toml startup --corner tt` at 9e5dcd4 (the same t1, frequencies and run ends as at aa6aab0), and the third row from the deck of 9e5dcd4 on seed 612320006 outside signoff, with signoff's header. `tests/test_startup_modes.py` runs that sample on the extracted classic ring in every CI run, and holds three pulses from 1 ms to t1, t1 between 4 and 6 ms, and one pulse, a start and 480 to 560 Hz in the window.

In the run at aa6aab0, whose waveforms the pulse count was read from, 2 of CI's 40 samples (5%) came up in the three-pulse mode, for 4.8 and 7.8 ms after the first time the count read 3. In the other 38 the count falls from 13 (every net low after the ramp) through 3 to 1 within 0.125 to 1.249 ms of the start, and holds 3 for at most 1.05 ms on the way (sample 30), about half a fundamental period. All 40 started in the fundamental mode at 499.5 to 544.5 Hz. A sample in a higher mode costs a longer run, here 6 and 8 ms of simulated time more than the 12 ms of most others. At 9e5dcd4, 38 samples keep the window counted from the kick, and 15 and 34 count again from 8.013 and 4.933 ms.

### The second pass's time step

The second pass of `benches/startup.sp` takes steps of at most 2 us, or, for a slow ring, of a whole multiple of 2 us up to 50 us that keeps at least 500 steps in twice the shortest gap between the last two crossings of any net in the first pass. A ring whose nets each spend a different time above and below VDD/2 gets the shorter of the two. `ulvro.startup` refuses a window whose largest step is over 2 us and over 1/100 of the period it measures there (`tests/test_startup.py`, steps just under and just over each bound).

The runs, each folder of the CI run at 7d1ae0c (on this machine, eight cores) run again outside signoff with signoff's start-up file, once with its own deck and once with the deck of this change, one run to a core while other runs shared the machine, so the CPU times are rough:

| ring, corner | second-pass step | CPU-s, deck of 7d1ae0c | CPU-s, this deck | `freq_hz`, before and after | `swing_ratio`, before and after |
|---|---|---|---|---|---|
| classic, sf | 32 us | 203.8 | 54.7 | 42.9778, 42.9604 | 0.956165, 0.956169 |
| classic, ss | 22 us | 103.2 | 45.3 | 83.1977, 83.2002 | 1.01371, 1.01316 |
| classic, tt at 80 mV | 14 us | 95.6 | 35.5 | 125.004, 124.991 | 0.799414, 0.799414 |
| bulk-driven, sf | 4 us | 65.7 | 61.5 | 368.744, 369.259 | 0.929263, 0.928348 |

The classic ring at tt, ff and fs and its mismatch sample 1, and the bulk-driven ring at ss and at tt at 80 mV, kept 2 us and gave the same figures to every printed digit. In the `.ci/run` at 340b780 these four runs were the only start-up runs of the two spec checks whose figures changed from the run at 7d1ae0c: every other corner and all 40 mismatch samples of each ring gave the same figures to every printed digit. A first pass at larger steps was tried for the stuck rings of the `pfet_eighth` faults: at 10 us the classic fault at sf took 132 CPU-s against 211, with the same swing ratio to five digits, but the bulk-driven ring at ff took 246 CPU-s against 174, so the first pass stays at 4 us.

## Trip and gain

The loop is broken at `o6`: the source `Vf` holds it, stage 6 drives into that source, and stage 7 reads it in place, with stage 8 as its load. The balance point is where `o7` equals `o6`. `ulvro.trip` reads the time column and refuses a row whose time does not rise from the row before, with the file and the line, so a file written backwards cannot pass as a ramp with the two directions swapped. It splits the ramp at its top into a sweep up and a sweep down, requires each to start, turn and end at 0, VDD and 0, to rise or fall at every step and to step by at most VDD/1000 on a steady supply, and finds each direction's balance by linear interpolation across the one step where `o7` falls under `o6` (`mantle.transfer.crossing`). A sweep with no such step, or with more than one, fails the run. `offset_mv` is the balance of the ramp up minus VDD/2. `hysteresis_mv`, the balance up minus the balance down, is printed only when the two lie more than two steps of VDD/1000 apart, and the row is judged on the ramp up either way.

`ulvro.gain` takes the slope of `o7` against `o6` between two points of the ramp up, the last at or under the balance minus half a step (VDD/2000) and the first at or over the balance plus half a step (`mantle.transfer.secant`), and prints its magnitude as `gain_dc` with the two points' distance as `gain_step_mv`. The solver takes steps of well under a microvolt where the nets after `o7` switch, near the balance, and the slope across one of those is left to its tolerance. The deck finds the same balance in its control block, sets `Vf` to it, and runs an operating point and an `.ac` point at 1 Hz with 1 V on `Vf`; `gain_ac` is the magnitude of `o7` there and `gain_phase_deg` its phase. The post script refuses an `.ac` bias more than 1e-5 VDD from its own balance, and an operating point whose `o7` lies more than 1e-3 VDD from the bias (one on another branch of the transfer). `gain_agree_pct` is |gain_dc − gain_ac| / gain_ac, and `gain_sense` is 1 when the slope is negative and the phase lies within 10 degrees of 180.

### Why a ramp and not a .dc sweep

The first deck swept `o6` with `.dc`, coarse in steps of VDD/50 and then fine in steps of VDD/1000 around the balance, in both directions. signoff runs ngspice with `ngbehavior=hsa`, and in HSPICE compatibility a `.dc` sweep solves every point from a cold start with the whole operating-point ladder. In the bulk-driven ring every body is a ring net, so the stages after `o7` load the nets before them, and near the balance the broken loop also has unstable equilibria, in which `o7` to `o5` all sit near mid-supply. The runs of that deck, which was not committed, on the work tree before 09ed510:

| run | what came out |
|---|---|
| `signoff sim signoff/ulvro.toml -D variant=stb trip --schematic --samples 40` | 17 of 40 samples refused by the post script, sample 4 for example because its fine sweep up started, from a cold start, 2.4 mV under its coarse sweep at the same input; 59 CPU-minutes for the 40 runs on six cores, about 70 CPU-s for sample 4 run alone |
| `signoff sim ... -D variant=stb gain --schematic` | refused: the fine sweep up crosses the input five times between 52.56 and 52.96 mV |
| a scratch `.dc` sweep of the bulk-driven schematic at tt, 100 mV, with signoff's start-up file, every net written | `o6` = 52.7 mV gave `o7` = 55.81 mV with `o9` to `o5` at the rails; 52.8 mV gave `o7` = 50.93 mV with `o8` to `o11` between 49.6 and 51.7 mV. An operating point at 52.8 mV started from that solution left it for `o7` = 55.33 mV, `o8` = 39.7 mV |
| `signoff sim signoff/ulvro.toml trip --samples 40` (classic, extracted) | met: sigma 2.378566 mV, offsets −9.1206 to 1.3443 mV, about 2.2 CPU-s a run |

The ramp goes from one time step to the next as the circuit does, so it follows the stable solution. At VDD per 100 s, `o7` moves about five times as fast as `o6`, and some 100 fF of net charge with about 0.5 fA, against stage currents of picoamperes. A first ramp of 10 s each way put the two directions' balance points up to 24.6 uV apart on the classic ring and left `o7` 68 uV under the bias at the `.ac` operating point (a whole signoff run on a clone of 09ed510); at 100 s they are within 2.42 uV on the classic ring and 0.82 uV on the bulk-driven one, over the 40 trip samples of each (CI at 961ccf2). On the classic ring, where `.dc` works, the two decks agree: trip sigma 2.378566 mV by `.dc` and 2.378533 mV by the ramp, over the same 40 seeds.

`benches/schmitt_dc.sp` shows the reason on every test run (`tests/test_schmitt_dc.py`). It is a plain Schmitt trigger of two inverters of the kit's 1.8 V fets, fed through 10 kΩ with 20 kΩ of feedback from the output, swept by `.dc` from 0 to 1.8 V and back in steps of 10 mV, once in ngspice's own mode and once under `ngbehavior=hsa`, with the kit's models at tt:

| run | output passes 0.9 V, sweep up | sweep down | CPU time |
|---|---|---|---|
| ngspice's own mode | once, at 1.235 V | once, at 0.525 V | about 0.5 s |
| `ngbehavior=hsa` | at 0.525, 0.655, 0.667, 0.859 and 1.235 V | at the same five inputs | about 0.5 s |

In its own mode ngspice starts each point from the one before, so each direction stays on its stable branch up to its threshold, and the two thresholds lie 0.71 V apart. Under `ngbehavior=hsa` both directions pass mid-supply at the same five inputs. At 0.859 V the output passes mid-supply while falling as the input rises, on the unstable middle branch, so no hysteresis is seen. The test requires the two thresholds of the plain run more than VDD/4 apart, and under `ngbehavior=hsa` a pass against the input between them in both directions, at the same input within one step.

### Gear's method on the trip ramp

`benches/trip.sp` integrates its ramp by Gear's second-order method (`option method=gear`), and `benches/gain.sp` keeps ngspice's default trapezoidal rule. On the quasi-static ramp the two give the same balance, and Gear's method takes fewer Newton iterations. The runs were the trip deck of 7d1ae0c on mismatch samples 1 to 3 of each ring, with signoff's header and seed from the CI run at 7d1ae0c, outside signoff, one run to a core, `rusage all` after the transient:

| ring, sample | Newton iterations, trapezoidal | Newton iterations, Gear | offset_mv, trapezoidal | offset_mv, Gear |
|---|---|---|---|---|
| classic, 1 | 5964 | 4669 | −1.67189 | −1.67189 |
| classic, 2 | 6615 | 5137 | −5.99406 | −5.99405 |
| classic, 3 | 6950 | 5475 | −2.32147 | −2.32147 |
| bulk-driven, 1 | 12570 | 8925 | 6.36816 | 6.36816 |
| bulk-driven, 2 | 11209 | 6111 | 7.46636 | 7.46635 |
| bulk-driven, 3 | 10072 | 8849 | 1.33796 | 1.33796 |

Over all 40 trip samples of each ring, the offsets of a `.ci/run` at 340b780 (on a clean clone with an empty HOME, under `taskset -c 0,1` on this machine) differ from those of one at 7d1ae0c (on all eight cores) by at most 0.083 uV on the classic ring (sample 30) and 0.070 uV on the bulk-driven ring (sample 17). Trip sigma went from 2.3785331 to 2.3785326 mV on the classic ring and from 2.2698351 to 2.2698366 mV on the bulk-driven one. The bulk-driven ring's trip runs were the largest share of CI's simulation time, about 39 CPU-s each on one core with the trapezoidal rule. Other ways tried on the same samples, outside signoff, and not kept: time steps of at most 50 ms in place of 100 ms took fewer iterations on bulk-driven sample 1 (11267) but more on samples 2 to 5; and a second pass fine only near the balance of a coarse first pass, ten times as fast elsewhere, took 42.5 CPU-s on sample 1 against 38.6 CPU-s, because the bulk-driven ring took 11 to 18 Newton iterations a step at the larger steps.

### The .dc reading of the classic ring

`benches/gain_dc.sp` takes the classic ring's gain a second way. It breaks the loop at `o6` as `benches/gain.sp` does, sweeps `o6` by `.dc` from 0 to VDD in steps of VDD/20 to find the balance, and then sweeps up in steps of VDD/1000 from ten steps under the balance to ten steps over it. `ulvro.gain.dc_reading` takes the balance of the fine sweep and the slope between its points at least half a step either side, as `gain_dc` is taken on the ramp. The deck is written anew. The `.dc` deck that gave the trip sigma of 2.378566 mV above swept both directions and was not kept.

`tests/test_gain_dc.py` runs it on the extracted classic ring of signoff's `st` run (`build/signoff/ulvro-st/netlists/ulvro.spice`) at tt and 100 mV. The kit's cards and the start-up file are the ones that the same run gave its gain bench (`spec/gain/tt_vdd_0.1/run.sp` and `spice/.spiceinit`), and the slope's magnitude must lie within 1% of the run's `gain_100mv` figure in `spec/values.csv`. A missing netlist, figure or file of the run fails the test. The same sweep with its slope doubled about the balance, in a copy, must fail the comparison.

The run keeps `ngbehavior=hsa`, as signoff runs ngspice. The classic ring's `o7` has one solution at each `o6`, because stage 7 shows no hysteresis at 100 mV and the stages after it see `o7` only at their gates, so every cold start lands on it. Under `ngbehavior=hsa` each point costs 0.2 to 0.4 CPU-s with gmin stepping, against a few milliseconds from the point before (after about 3 CPU-s of reading the models), which is why only the window around the balance is swept finely. Figures from the test with `pytest -s` on the work tree at bd9c76d with the deck added, and from one run of the deck without `ngbehavior=hsa` beside it. The ramp's figure and the extracted ring came from `signoff sim signoff/ulvro.toml gain --corner tt` on the same tree, not from a whole signoff run:

| reading | balance | slope | distance from `gain_dc` | CPU time |
|---|---|---|---|---|
| ramp, `benches/gain.sp` | 45.8393 mV | −5.30435 (`gain_dc`) | | 17 s for the signoff sim, extraction included |
| `.dc`, `ngbehavior=hsa` | 45.8382 mV | −5.30588 | 0.029 % | 11.4 to 20.7 s over three runs, on a machine shared with other runs |
| `.dc`, ngspice's own mode | 45.8382 mV | −5.30583 | 0.028 % | 3.2 s |

## Figures

From `make check` in CI at 961ccf2 (`signoff run signoff/ulvro.toml -D variant=st` and `-D variant=stb`, `build/signoff/ulvro-<variant>/spec/values.csv`). The classic ring is the extracted layout; the bulk-driven ring is its schematic, because it is not laid out yet.

| row | figure | limit | corner | classic, extracted | bulk-driven, schematic |
|---|---|---|---|---|---|
| `start_150mv` | `startup.swing_ratio` | at least 0.6 | tt / ss / ff / sf / fs | 1.035 / 1.014 / 1.015 / 0.956 / 0.926 | 1.145 / 1.090 / 1.089 / 0.929 / 0.970 |
| `mismatch_start_150mv` | `startup.started`, mean of 40 | at least 0.95 | tt | 1.0 | 1.0 |
| `current_150mv` | `startup.supply_ua` | at most 2 uA | tt | 0.00365 uA | 0.00434 uA |
| `freq_agreement` | `startup.freq_agree_pct` | at most 1% | tt | 1.3e-7 % | 1.5e-4 % |
| `gain_100mv` | `gain.gain_dc` | at least 2 | tt | 5.304 | 5.337 |
| `gain_agreement` | `gain.gain_agree_pct` | at most 5% | tt | 0.110 % | 0.261 % |
| `gain_sense` | `gain.gain_sense` | at least 1 | tt | 1 | 1 |
| `trip_sigma_100mv` | `trip.offset_mv`, sigma of 40 | at most 12 mV | tt | 2.379 mV | 2.270 mV |
| `start_80mv` (stretch) | `startup.swing_ratio` | at least 0.6 | tt | 0.799 | 0.879 |
| `frequency_150mv` (stretch) | `startup.freq_hz` | none | tt / ss / ff / sf / fs | 527.7 / 83.2 / 2056 / 43.0 / 1222 Hz | 2923 / 669.3 / 8990 / 368.7 / 5487 Hz |

More of the same runs:

| figure | classic, extracted | bulk-driven, schematic |
|---|---|---|
| trip offsets of the 40 samples, mean (least to greatest) | −3.631 mV (−9.120 to 1.345) | 3.803 mV (−1.474 to 7.475) |
| hysteresis | none printed in any sample | none printed in any sample |
| gain run: `gain_ac`, `gain_phase_deg`, `gain_step_mv` | 5.2985, 179.54°, 0.166 mV | 5.3511, 179.89°, 0.119 mV |
| gain run: offset of its ramp up | −4.161 mV | 3.220 mV |

The gain run of the classic ring, worked out step by step from the points of its `sweep.dat` (`tests/test_trip.py::test_offset_and_gain_of_the_classic_ring_against_a_hand_reading` does the same on every CI run): the ramp up has `o7` over `o6` last at (45.83913, 45.84003) mV and under it next at (45.83952, 45.83795) mV, so the balance is 45.83913 + 0.00039 × 0.90 / 2.47 = 45.83927 mV and the offset −4.161 mV. The points half a step clear are (45.72800, 46.43013) and (45.89421, 45.54849) mV, a slope of −0.88164 / 0.16621 = −5.304. The `.ac` value is −5.29833 + j0.04281, magnitude 5.2985 at 179.54°, so the two differ by 0.11%.

CPU time of one run, from each bench's run folder of the same commit, run again alone with signoff's start-up file (ngspice user and system time):

| bench | classic, extracted | bulk-driven, schematic |
|---|---|---|
| `startup`, 150 mV, tt / ss / ff / sf / fs | 15.7 / 67.3 / 7.3 / 136.4 / 11.2 s | 6.8 / 26.9 / 75.9 / 31.2 / 7.8 s |
| `startup`, one mismatch sample at tt | 13.4 s | 13.4 s |
| `startup`, 80 mV, tt | 47.1 s | 21.1 s |
| `trip`, one mismatch sample | 5.9 s | 11.5 s |
| `gain` | 4.3 s | 11.5 s |

A whole `signoff run` of the classic ring, faults included, took 20.1 CPU-minutes (1175 s user and 30 s system, 424 s on six cores), and of the bulk-driven ring 26.2 CPU-minutes (1533 s user and 42 s system, 477 s on six cores), on a clone of 961ccf2.

## The pfet_eighth faults

Each variant's `pfet_eighth` fault writes stage 7's pfets at one eighth (one 0.84 um finger for P0, one 0.42 um finger each for P1 and P2) into a copy's sizes file, and must fail `start_150mv` at sf. The swing ratio at each corner, from `signoff sim signoff/ulvro.toml startup --samples 0` (classic, extracted) and `-D variant=stb startup --schematic --samples 0` (bulk-driven) on clones of d13dc6b with the patch applied:

| ring | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| classic, `st_stage_7` drawn and extracted | 1.016 | 0.986 | 1.010 | 0.306 | 0.922 |
| bulk-driven, schematic | 1.123 | 1.010 | 1.080 | 0.527 | 0.964 |

Both fail at sf alone, and signoff's faults check catches both in CI.
