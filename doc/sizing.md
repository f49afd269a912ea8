# Sizing of the ring stage

The stage is balanced the way the reference balances its rings (Analysis, Design and Test of Ultra-Low-Voltage CMOS Ring Oscillators, section 3.1): the N unit is the width at which the N and P networks carry equal current at a supply of 60 mV. We find that width twice, once from a fitted weak-inversion model solved with sympy, and once from the trip point of the drawn stage in ngspice. Both use the kit's lvt devices at tt and 27 °C, at the finger widths that the stage draws.

The balance sets where the stage has its gain. It is not where the ring starts at every corner, which the start-window study below decides: it sweeps the N unit of each P finger plan at 150 mV and the five corners, with the start-up bench that signoff runs, and the committed sizes files take its choice.

## Limits of a ring in weak inversion

`mantle.sizing` holds the reference's limits as sympy expressions. Each function takes the temperature in K, returns an exact expression, or a float with `number=True`, and refuses a temperature at or under 0 K, a slope factor n under 1 and a stage count that is even or under 3.

| function | formula | at 300 K, n = 1 | reference |
|---|---|---|---|
| `thermal_voltage` | kT/q | 25.85 mV | |
| `inverter_unity_supply` | 2φt ln(1 + n) | 35.84 mV | section 2.2 |
| `schmitt_unity_supply` | 2φt ln((8 + √73)/9) | 31.48 mV | section 2.3.2 |
| `ring_stage_gain` | 1/cos(π/N) | 1.0299 for N = 13, 2 for N = 3 | section 2.4 |

The values are those of `tests/test_sizing.py`, which also holds both supplies at 290 K to 290/300 of these.

## Device model

The weak-inversion current of the ACM model (section 2.1 of the reference) is `weak_inversion_current`, with voltages to ground:

I_D = 2e·I_S·exp(V_P/φt)·[exp(−V_SB/(m·φt)) − exp(−V_DB/(m·φt))], with V_P = (V_GB − V_T0 + σ·(V_SB + V_DB))/n.

With σ = 0 and m = 1 this is the reference's own current, equations (2.10) and (2.11), and the body term of (2.12). We fit σ, the ACM's DIBL coefficient, and m, a factor on φt in the source and drain terms, as well, because the reference's form does not fit the kit's pfet. Refitted with σ held at 0 and m at 1, the same runs miss the pfets' check points by up to 19% and the nfets' by up to 7%, and put the balance 22% to 48% above the trip-point sweep. That refit is made from the fit runs of `python -m ulvro.fit` in `build/fit-run`, and `tests/test_fit_table.py::test_reference_form_misses_the_kit` repeats it on fresh runs and asserts the miss.

`benches/acm_fit_nfet.sp` and `benches/acm_fit_pfet.sp` hold one finger each. `python -m ulvro.fit` sets the finger width, runs each deck in `build/fit-run/<kind><finger>/` and writes `ulvro/acm_lvt_tt.json`. For each finger it does the following:

- n, σ, m and the weak-inversion prefactor are fitted by least squares on the log of the current over gate and drain voltages of 0 to 60 mV, sources at 0 to 50 mV, and the body either at 0 or on the gate. Points with the drain less than 5 mV above the source are left out.
- V_T0 is the gate voltage at which g_m/I_D, at a drain voltage of φt/2, falls to 0.531 of its largest value, the ACM's threshold point (i_f = 3). I_S follows from the prefactor and V_T0.
- The model is checked against three bias points of its own, which are the biases of the stage's devices near the balance (gate, source, drain and body in mV): a (30, 0, 14, 0), b (30, 14, 60, 0) and c (30, 14, 30, 30).

The table holds every P finger of the plans below, the N fingers of both committed sizes files, and the N finger at which each balance lands. The generator fits those as the balances find them. A balance takes the N fit nearest its own finger and must lie within 1% of it.

| kind | finger (um) | n | σ | m | V_T0 (V) | I_S (nA per um) | fit rms (%) | largest fit error (%) | largest check error (%) |
|---|---|---|---|---|---|---|---|---|---|
| n | 3.305 | 1.474 | −0.306 | 2.428 | 0.554 | 525 | 5.6 | 42 | 2.1 |
| n | 9.92 | 1.384 | −0.054 | 1.231 | 0.541 | 425 | 2.5 | 23 | 1.0 |
| n | 12.7 | 1.376 | −0.041 | 1.193 | 0.541 | 440 | 2.1 | 18 | 1.2 |
| n | 15 | 1.372 | −0.032 | 1.171 | 0.541 | 450 | 1.8 | 16 | 1.3 |
| n | 23.85 | 1.361 | −0.013 | 1.123 | 0.540 | 472 | 1.4 | 10 | 1.6 |
| n | 27.025 | 1.359 | −0.009 | 1.113 | 0.540 | 477 | 1.4 | 9 | 1.6 |
| n | 36.1 | 1.355 | −0.001 | 1.094 | 0.539 | 487 | 1.3 | 7 | 1.7 |
| n | 56.81 | 1.349 | 0.009 | 1.071 | 0.539 | 501 | 1.4 | 4 | 1.6 |
| n | 90.31 | 1.347 | 0.017 | 1.055 | 0.538 | 503 | 1.4 | 3 | 1.5 |
| p | 1.68 | 1.589 | 0.548 | 0.668 | 0.391 | 55.7 | 2.5 | 9 | 2.0 |
| p | 3.36 | 1.604 | 0.525 | 0.687 | 0.420 | 67.0 | 2.4 | 8 | 1.8 |
| p | 6.72 | 1.425 | 0.456 | 0.650 | 0.418 | 63.1 | 2.5 | 8 | 2.0 |
| p | 13.44 | 1.423 | 0.445 | 0.654 | 0.418 | 64.5 | 2.6 | 8 | 1.7 |

Every error is the model's current over the simulated one, minus 1. The largest fit errors lie at a drain 5 mV above a source of 40 to 50 mV with the gate at 0 to 15 mV, the smallest currents of the grid, where the model falls under the simulation. They grow as the nfet narrows: the 3.305 um nfet, the finger of the committed `stb` sizes, is fitted worst, with m at 2.43 near the top of its range of 0.5 to 2.5, and meets its three check points within 2.1%. The model is held to the check points only, so a weak fit away from the stage's biases passes; this is a known weakness of the narrow nfet's fit, which the balance of `stb` with `one_6p72_3p36` takes.

These are the figures of `ulvro/acm_lvt_tt.json` as `python -m ulvro.fit` wrote it at 425fd02 (ngspice 45, the kit's `combined` models). `tests/test_fit_table.py` runs the generator again, requires the same table, and holds every check point within 10% of a fresh simulation. The 3.305 um nfet lies in the kit's 3 to 5 um width bin, and the wider N fingers in the 7 um and wider bin.

## The 60 mV balance

The stage is held with its input and output at VDD/2 = 30 mV. The balance is the N unit at which the current that the N network draws from the output equals the current that the P network gives it. Every N device scales with the unit at one finger width, so the inner nodes x and y do not move with it.

- **acm**: each network's inner node is solved from its node equation with `sympy.nsolve`, and the unit from the current balance with `sympy.solve`, in `ulvro/balance.py`. Each device takes the fit of its own finger width.
- **dc**: `benches/trip_60mv.sp` sweeps the input of many stages at once, each typed by `ulvro.stage.spice_lines` as the drawn stage's netlist is, at VDD = 60 mV and a step of 0.1 mV. The trip point of each is read where the output crosses the input. A coarse run of N units from 4 to 519 um finds the two widths around VDD/2, and a fine run of nine widths between them gives the balance by interpolation in the log of the width.

The balance is taken at the committed N0:N1:N2 and N fingers per unit: 1:1:1 with four fingers per unit in `st` and 2:1:1 with eight in `stb`, both as the window study chose them below, and L = 0.5 um. The P unit is 3.36 um in every plan but `one_13p44_6p72`, whose P1 and P2 are 6.72 um.

| plan | P fingers |
|---|---|
| `eight_1p68` | P0 four fingers of 1.68 um, P1 and P2 two each |
| `one_6p72_3p36` | P0 one finger of 6.72 um, P1 and P2 one of 3.36 um each |
| `four_3p36` | P0 two fingers of 3.36 um, P1 and P2 one each |
| `one_13p44_6p72` | P0 one finger of 13.44 um, P1 and P2 one of 6.72 um each |

| variant | plan | acm (um) | dc (um) | acm − dc |
|---|---|---|---|---|
| `st` | `eight_1p68` | 358.50 | 358.83 | −0.09% |
| `st` | `one_6p72_3p36` | 51.16 | 49.62 | +3.11% |
| `st` | `four_3p36` | 225.99 | 225.08 | +0.41% |
| `st` | `one_13p44_6p72` | 144.08 | 143.13 | +0.66% |
| `stb` | `eight_1p68` | 191.00 | 190.44 | +0.30% |
| `stb` | `one_6p72_3p36` | 26.43 | 26.44 | −0.02% |
| `stb` | `four_3p36` | 120.78 | 120.41 | +0.31% |
| `stb` | `one_13p44_6p72` | 79.20 | 79.35 | −0.19% |

The figures were printed by `python -m ulvro.size st` and `python -m ulvro.size stb` on the tree of 425fd02. The two methods must agree within 10% of the dc width, and the command exits 1 when they do not. `tests/test_balance.py` computes both again and holds them to this table and to each other, a table with the N and P fits swapped must fail that agreement, and the classic stage at 2:1:1 with two fingers per unit must balance where the review found it (190 and 27 um with the first two plans). At c51cb43, with both variants at 2:1:1, the inner nodes sat at about x = 13.7 mV and y = 44.5 mV with `eight_1p68`, and x = 13.7 to 14.0 mV and y = 34 mV with `one_6p72_3p36`. The eight 1.68 um fingers carry over twice the current per um of the 6.72 um finger (see the width bins in the README), so `eight_1p68` needs about seven times the N width of `one_6p72_3p36`.

## The start-up bench

`benches/startup.sp` is the `startup` bench of `signoff/ulvro.toml`, and the window study below runs the same deck. VDD ramps from 0 in 10 us with every ring net at 0, and a 100 pA, 10 us current pulse into `o1` after the ramp stands for noise, the same at every corner and sample. The transient runs in segments of 2 ms (1/200 of its cap). After each segment the control block counts, on every ring net, the steps across VDD/2 from t1, the kick at first. The run ends once every net has twelve and the window runs with one pulse, or at the cap of 400 ms. One pulse runs round the ring where exactly one pair of neighbouring ring nets sits on the same side of VDD/2. A window is kept when this held at some sample after the kick and at or before its start, and holds at some sample in it; otherwise it is dropped, and t1 becomes the first sample with one pulse after its start (see `doc/benches.md`, Higher modes at start). A first pass with steps of at most 4 us runs only until every net has crossed VDD/2 twice after the kick. A ring that does not by the cap ends there and is measured on that waveform. A ring that does runs again from the start with steps of at most 2 us, or of up to 50 us for a ring under 500 Hz, at least 500 steps in twice the shortest gap between two crossings of a net in the first pass (`doc/benches.md`, The second pass's time step), and that waveform is measured. At 20 us a 4 kHz bulk-driven ring came out up to 5% slow and its two frequency estimates 1.2% apart, and a first pass at 20 us took five times the Newton iterations of one at 4 us on the bulk-driven ring. Until the commit that brought in the pulse count, the first pass ran until every net had its twelve crossings, a third of a started ring's CPU time (the classic ring at sf: 240.8 CPU-s against 157.6 CPU-s for the 2 us run alone, tend 162 ms, in runs outside signoff on one core of this machine), and it gave none of a started ring's figures. The deck writes every ring net, VDD and its current with `wrdata`, and its counts and `.meas` frequency to a file of its own.

`python -m ulvro.startup`, the bench's post script, reads both files and prints:

- `swing_ratio`: the least peak-to-peak swing over the 13 ring nets in the window, over VDD. The window runs from the time at which the last net makes its sixth crossing after t1 to the end. For a ring that never made its crossings, it is the last 40% of the run.
- `started`: 1 only when every net made its twelve crossings, the window runs with one pulse and `swing_ratio` is at least 0.6.
- `pulses`: the least number of neighbouring ring net pairs on the same side of VDD/2 at any sample of the window, 1 in the fundamental mode. A ring still in a higher mode at the cap prints 3 or more here and `started = 0`, with no frequency.
- `supply_ua`: the time average of the supply current over the window.
- `freq_hz`: the deck's `.meas` frequency, two periods of `o1` from the window's start. Printed only for a ring that started.
- `freq_agree_pct`: that frequency against a numpy estimate from every rising crossing of `o1` in the window, in percent. Printed only for a ring that started.

The post script recounts the pulses and the crossings from the waveform and fails when t1, its count, the window's start, the window's pulses or VDD/2 differ from the deck's, when t1 is neither the kick nor a sample after it with one pulse, or when the window starts before the first sample with one pulse. A missing file, a garbled line or a value that is not a number fails it with an error, never a 0 (`tests/test_startup.py`). The deck's stop counts a step across VDD/2 whose later sample lies after t1, and the window's start is the interpolated crossing in each net's sixth such step, read the same way by the post script. `tests/test_window.py` runs the bench once on the classic ring at tt and holds `freq_hz`, `swing_ratio` and `freq_agree_pct` to a plain reading of the same waveform: the period from two rising crossings of VDD/2 on `o7`, and the least peak-to-peak over the nets. A `.meas` frequency off by a factor of 2 either way gives `freq_agree_pct` of 50 or 100, over the row's 1%.

## The start window

`python -m ulvro.window VARIANT --plans ... --ratio N0:N1:N2 --fingers F` runs the start-up bench on the schematic ring at 150 mV, 27 °C and the five corners. The ring is typed from the committed sizes file with the plan's P fingers, the N unit and ratio given, and F N fingers per unit, so every run is at drawn finger widths. The N unit is swept over 20 to 200 um in 25 steps of 10%, and each window edge is bisected until it is known within 1 um. Each run has its own folder under `build/window-run`, one ngspice thread and the machine's cores shared among the runs. The sf and fs corners run at every width, and tt, ss and ff where both of them started, since a width at which either is stuck lies outside the window. A run's netlist joins the parallel fingers of each device into one instance of the kit's device with `m` set to their count. This is the same circuit, so the study's runs are shorter. On the classic ring at tt the two forms give the same figures within 0.1% (`tests/test_window.py::test_merged_and_typed_rings_give_the_same_figures`), and on the bulk-driven ring at tt and 20 um they gave 4104.59 and 4104.58 Hz in a run outside the tests. Signoff runs the ring as typed.

Cases of the issue's table were repeated first, before the study relied on the rest. The issue's table has the classic ring with `one_6p72_3p36` at 2:1:1 starting at all five corners at 55 um, and stuck at fs at 52.5 um and at sf at 65 um. A first version of the bench (one pass at 20 us, in a run outside the tests) gave the same verdicts at 55, 52.5 and 65 um, and stuck at fs at 45 um. In the study with the deck of 425fd02 (`doc/window/st_2-1-1_2f.md`), the ring starts at all five corners at 55.08 um, and is stuck at fs at 54.47 um and at sf at 64.78 um.

The full tables, one row for each width and a verdict with the swing ratio for each corner, are in `doc/window/`. Each was typed by the command named in its first lines. The attempts were run with the deck of 425fd02, whose first pass took steps of at most 20 us. The chosen points were run again with the deck whose first pass is at 4 us and whose second pass then kept 2 us at every frequency, and gave the same windows (they were not run again after the second pass's step came to follow a slow ring's period; `doc/benches.md`, The second pass's time step): `doc/window/st_1-1-1_4f.md`, `doc/window/stb_2-1-1_8f_final.md`, `*_supplies.md` and `*_kicks.md`. The balance in each table is the trip-point balance at that ratio and finger count.

### Classic ring (`st`)

| attempt | plan | N0:N1:N2, N fingers per unit | window (um) | width (um) | balance (um) | balance to the window |
|---|---|---|---|---|---|---|
| 1 | `one_6p72_3p36` | 2:1:1, 2 | 55.08 to 64.05 | 8.97 | 26.50 | 107.8% of the balance under its low edge |
| 2 | `four_3p36` | 2:1:1, 2 | 126.19 to 136.08 | 9.89 | 118.96 | 6.1% under its low edge |
| 3 | `one_13p44_6p72` | 2:1:1, 2 | none from 20 to 200 (sf stuck from 79.62, fs from 87.30 down) | | 75.78 | |
| 4 | `eight_1p68` | 2:1:1, 2 | none (fs stuck at every width) | | 189.43 | |
| 5 | `one_6p72_3p36` | 1:1:1, 2 | 77.00 to 140.88 | 63.88 | 49.85 | 54.5% under its low edge |
| 6 | `one_6p72_3p36` | 1:1:1, 4 | 77.00 to 139.20 | 62.20 | 49.62 | 55.2% under its low edge |

Attempts 1 to 5 are `doc/window/st_2-1-1_2f.md` and `doc/window/st_1-1-1_2f.md` (deck of 425fd02). Attempt 6 is `doc/window/st_1-1-1_4f.md`, run again with the deck as committed. In every plan the 60 mV balance lies under the start window. The pfet's current grows faster from 60 to 150 mV than the nfet's, so at 150 mV the ring needs more N than the balance gives. No plan brings its balance into its window, so `mantle:sizing:balance_60mv` stays pending for the classic ring (`ulvro-st`). The best distance is attempt 2, 6.1% under its window. That plan cannot be drawn in the area row: a scratch build of the ring at the centre of its window (131.135 um, 2:1:1, two fingers per unit) measured 90.460 by 154.130 um, 13,943 um², against 10,000 um².

N0:N1:N2 = 1:1:1 widens the classic window from 9 um to about 62 um. The classic ring therefore takes the centre of its widest window: `one_6p72_3p36`, 1:1:1, four N fingers per unit, N unit 108.1 um (fingers of 27.025 um), 28.8% of the unit from either edge of the window of attempt 6. It was written by `python -m ulvro.size st --write one_6p72_3p36 --unit 108.1 --ratio 1:1:1 --fingers 4`. Scratch builds of the ring at 108.94 um, 1:1:1, measured 79.540 by 138.650 um (11,028 um²) with two fingers per unit, 104.600 by 84.180 um (8,805 um²) with four and 145.060 by 66.020 um (9,577 um²) with six. Four fingers fit best, so the window was measured again at four (attempt 6). The committed ring at 108.1 um measures 104.600 by 83.760 um in `make` (8,761 um²). Signoff's `ulvro.area_um2` is 8,761.3 um² (`signoff run signoff/ulvro.toml -D variant=st` in CI at 2c8a144). At 2:1:1, a scratch build of the ring with `one_6p72_3p36` at 59.565 um, the centre of attempt 1, measured 90.460 by 89.270 um (8,075 um²).

### Bulk-driven ring (`stb`)

| plan | N0:N1:N2, N fingers per unit | window (um) | balance (um) | margins of the balance to the window |
|---|---|---|---|---|
| `eight_1p68` | 2:1:1, 8 | 58.36 to 200 (the sweep's end) | 190.44 | 69.4% to the low edge, 5.0% to the sweep's end |
| `one_6p72_3p36` | 2:1:1, 8 | 20 to 200 (both ends of the sweep) | 26.44 | 24.4% to the sweep's low end, 656.5% to its high end |
| `four_3p36` | 2:1:1, 8 | 32.44 to 200 | 120.41 | 73.1%, 66.1% |
| `one_13p44_6p72` | 2:1:1, 8 | 22.44 to 200 | 79.35 | 71.7%, 152.1% |
| `one_6p72_3p36` | 1:1:1, 8 | 20 to 200 | 54.96 | 63.6%, 263.9% |

The tables are `doc/window/stb_2-1-1_8f.md` and `doc/window/stb_1-1-1_8f.md` (deck of 425fd02), and `doc/window/stb_2-1-1_8f_final.md` for the chosen plan with the deck as committed (the same window and balance). Every plan's balance lies inside its window, so the bulk-driven ring meets the specification's balance at 60 mV inside a start window. It takes `one_6p72_3p36` at 2:1:1 and its balance, 26.44 um (eight fingers of 3.305 um), written by `python -m ulvro.size stb --method dc --write one_6p72_3p36`. This point needs the least N width of the four: 106 um a stage against 165 um at 1:1:1. The drawn `stb_tile` at this point measures 33.280 by 23.485 um in `make` (781.6 um², against 1127 um² at 134 um). Thirteen tiles as drawn take 10,161 um², before the floorplan's shared dnwell and P band. Both ends of its window are the sweep's, so the margins are at least the ones given.

### The one-eighth fault

In both plans that the rings take, one eighth of every P device can be drawn with fewer fingers: one 0.84 um finger for P0 and one 0.42 um finger each for P1 and P2. `tests/faults/pfet_eighth_st.patch` and `pfet_eighth_stb.patch` write that override for stage 7 into the sizes files, and signoff's `pfet_eighth` fault of each variant must fail the start row with it.

### Lowest supply at which sf and fs start

The chosen point of each ring at 150, 130, 110 and 90 mV, with a cap of 4 s under 150 mV (`--supplies`, deck as committed):

| ring | point | sf | fs |
|---|---|---|---|
| `st` | `one_6p72_3p36`, 1:1:1, 108.1 um | starts at 150 mV (0.96 of VDD), stuck at 130 mV | starts at 150 mV (0.93), stuck at 130 mV |
| `stb` | `one_6p72_3p36`, 2:1:1, 26.44 um | starts down to 110 mV (0.71 of VDD), stuck at 90 mV | starts down to 130 mV (0.81), stuck at 110 mV |

The bulk-driven ring keeps 20 mV of supply in hand at both corners. The classic ring has none at the steps run: it starts at 150 mV and stays stuck at 130 mV at both corners, with no swing at all after 1 s at 130 mV either. This is the margin figure of finding R9.

### Signoff's start-up rows at the chosen points

`signoff run signoff/ulvro.toml -D variant=st` in CI at 2c8a144 (`.ci/run` on a clean clone, 2 cores), on the extracted classic ring: `start_150mv` 0.926 at its worst corner (fs; 0.926 to 1.035 over the five), `mismatch_start_150mv` 40 of 40 samples at tt, `current_150mv` 3.65 nA, `freq_agreement` 1.3e-7%, `area` 8,761.3 um². The frequency is 528 Hz at tt and 43 to 2,057 Hz over the corners. `-D variant=stb`, on the schematic (the ring has no layout): `start_150mv` 0.929 at its worst corner (sf; 0.929 to 1.145), 40 of 40 samples, 4.34 nA, 1.5e-4%, 2,923 Hz at tt and 369 to 8,990 Hz over the corners. The `pfet_eighth` fault brings the start row to 0.306 (classic) and 0.527 (bulk-driven) at sf, both caught.

`signoff sim signoff/ulvro.toml startup --corner tt --schematic --at vdd=0.03 --samples 0`, the classic ring at 30 mV, under the Schmitt-trigger limit, printed `swing_ratio = 0`, `started = 0` and `supply_ua = 0.000782919`: a stuck ring is a measured miss (finding R6).

### CPU time of the start-up bench

One run of the bench at each corner at 150 mV, each the deck that `signoff run` wrote on the tree committed as 2c8a144, run again alone under `/usr/bin/time` on this machine (user and system CPU seconds; one ngspice thread):

| ring | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| classic, extracted (195 devices) | 14.4 | 62.3 | 7.8 | 122.0 | 8.4 |
| bulk-driven, schematic (455 fingers) | 9.6 | 24.5 | 71.2 | 32.8 | 10.5 |

The slow corners run longest, because the run lasts twelve crossings: the classic ring runs at 43 Hz at sf and 82 Hz at ss. The bulk-driven ring at ff (9 kHz) takes many Newton iterations in its first pass. From these, a whole signoff run of the classic ring takes about 25 CPU-minutes: about 800 s for the five corners, the 40 samples at tt and the 80 mV run; about 470 s for the `pfet_eighth` fault, whose clean and faulted copies each run the start row at five corners; and a few minutes for the other faults, DRC, LVS and extraction. The bulk-driven ring takes about 19 CPU-minutes (600 s, about 400 s and the rest). These are projections from the table, not timed runs; `.ci/run` prints the time of each of its steps.

### Kick on another net and of the other sign

At sf and fs, the chosen point of each ring was run with the bench's kick, with the same kick into `o7`, and with -100 pA into `o1` (`--kicks`, deck as committed). Every run started, and the swing ratio did not change to two places: 0.96 at sf and 0.93 at fs for the classic ring, 0.93 and 0.97 for the bulk-driven ring (`doc/window/st_kicks.md`, `doc/window/stb_kicks.md`).

## Commands

| command | what it does |
|---|---|
| `python -m ulvro.fit` | fits every finger that the table needs and writes `ulvro/acm_lvt_tt.json` |
| `python -m ulvro.size VARIANT` | prints both balance points of each plan and their difference |
| `python -m ulvro.size VARIANT --method acm` | the fitted model only, in about a second |
| `python -m ulvro.size VARIANT --method dc --write PLAN --to FILE` | writes a sizes file at that plan's balance, naming its generator and method |
| `python -m ulvro.size VARIANT --write PLAN --unit UM [--ratio A:B:C] [--fingers F]` | writes a sizes file at the N unit given, the window study's choice |
| `python -m ulvro.window VARIANT --plans A,B --ratio A:B:C --fingers F --report FILE` | sweeps the start window of each plan and bisects its edges |
| `python -m ulvro.window VARIANT --supplies --plans PLAN --unit UM ...` | the chosen point at sf and fs at 150, 130, 110 and 90 mV |
| `python -m ulvro.window VARIANT --kicks --plans PLAN --unit UM ...` | the chosen point at sf and fs with the kick on `o1`, on `o7` and of the other sign |
| `python -m ulvro.startup FOLDER` | the start-up bench's figures from a run folder (signoff runs it with `$SIGNOFF_DIR`) |

Without `--to`, `--write` replaces `netlists/<variant>/ulvro.sizes.json`. The written file keeps the committed N0:N1:N2 and fingers per unit unless `--ratio` and `--fingers` are given, rounds the N finger to the 5 nm grid, and takes the plan's P fingers.
