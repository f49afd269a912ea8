# Sizing of the ring stage

The stage is balanced the way the reference balances its rings (Analysis, Design and Test of Ultra-Low-Voltage CMOS Ring Oscillators, section 3.1): the N unit is the width at which the N and P networks carry equal current at a supply of 60 mV. We find that width twice, once from a fitted weak-inversion model solved with sympy, and once from the trip point of the drawn stage in ngspice. Both use the kit's lvt devices at tt and 27 °C, at the finger widths that the stage draws.

The balance sets where the stage has its gain. It is not where the ring starts at every corner, which the start-window study decides. The committed sizes files are unchanged by this work.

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
| n | 3.325 | 1.473 | −0.302 | 2.401 | 0.554 | 520 | 5.6 | 42 | 2.1 |
| n | 13.395 | 1.375 | −0.038 | 1.187 | 0.541 | 443 | 2.0 | 18 | 1.2 |
| n | 16.75 | 1.369 | −0.027 | 1.158 | 0.540 | 455 | 1.7 | 14 | 1.4 |
| n | 23.845 | 1.361 | −0.013 | 1.123 | 0.540 | 472 | 1.4 | 10 | 1.6 |
| n | 27.5 | 1.359 | −0.009 | 1.112 | 0.539 | 477 | 1.4 | 9 | 1.6 |
| n | 95.115 | 1.347 | 0.017 | 1.055 | 0.538 | 504 | 1.4 | 3 | 1.5 |
| p | 1.68 | 1.589 | 0.548 | 0.668 | 0.391 | 55.7 | 2.5 | 9 | 2.0 |
| p | 3.36 | 1.604 | 0.525 | 0.687 | 0.420 | 67.0 | 2.4 | 8 | 1.8 |
| p | 6.72 | 1.425 | 0.456 | 0.650 | 0.418 | 63.1 | 2.5 | 8 | 2.0 |

Every error is the model's current over the simulated one, minus 1. The largest fit errors lie at a drain 5 mV above a source of 40 to 50 mV with the gate at 0 to 15 mV, the smallest currents of the grid, where the model falls under the simulation. They grow as the nfet narrows: the 3.325 um nfet is fitted worst, with m at 2.40 near the top of its range of 0.5 to 2.5, and meets its three check points within 2.1%. The model is held to the check points only, so a weak fit away from the stage's biases passes; this is a known weakness of the narrow nfet's fit, which the balance of `stb` with the second plan takes.

These are the figures of `ulvro/acm_lvt_tt.json` as `python -m ulvro.fit` wrote it at c51cb43 (ngspice 45, the kit's `combined` models). `tests/test_fit_table.py` runs the generator again, requires the same table, and holds every check point within 10% of a fresh simulation. The 3.325 um nfet lies in the kit's 3 to 5 um width bin, and the wider N fingers in the 7 um and wider bin.

## The 60 mV balance

The stage is held with its input and output at VDD/2 = 30 mV. The balance is the N unit at which the current that the N network draws from the output equals the current that the P network gives it. Every N device scales with the unit at one finger width, so the inner nodes x and y do not move with it.

- **acm**: each network's inner node is solved from its node equation with `sympy.nsolve`, and the unit from the current balance with `sympy.solve`, in `ulvro/balance.py`. Each device takes the fit of its own finger width.
- **dc**: `benches/trip_60mv.sp` sweeps the input of many stages at once, each typed by `ulvro.stage.spice_lines` as the drawn stage's netlist is, at VDD = 60 mV and a step of 0.1 mV. The trip point of each is read where the output crosses the input. A coarse run of N units from 4 to 519 um finds the two widths around VDD/2, and a fine run of nine widths between them gives the balance by interpolation in the log of the width.

N0:N1:N2 is 2:1:1 in both variants, with two N fingers per unit in `st` and eight in `stb`, as the committed sizes files have them, and L = 0.5 um. The P unit is 3.36 um in both plans.

| plan | P fingers |
|---|---|
| `eight_1p68` | P0 four fingers of 1.68 um, P1 and P2 two each |
| `one_6p72_3p36` | P0 one finger of 6.72 um, P1 and P2 one of 3.36 um each |

| variant | plan | acm (um) | dc (um) | acm − dc |
|---|---|---|---|---|
| `st` | `eight_1p68` | 189.38 | 189.43 | −0.03% |
| `st` | `one_6p72_3p36` | 26.81 | 26.50 | +1.17% |
| `stb` | `eight_1p68` | 191.00 | 190.44 | +0.30% |
| `stb` | `one_6p72_3p36` | 26.48 | 26.44 | +0.15% |

The figures were printed by `python -m ulvro.size st` and `python -m ulvro.size stb` on main at c51cb43. The two methods must agree within 10% of the dc width, and the command exits 1 when they do not. `tests/test_balance.py` computes both again and holds them to this table and to each other, and a table with the N and P fits swapped must fail that agreement.

At the balance the inner nodes sit at about x = 13.7 mV and y = 44.5 mV with the first plan, and x = 13.7 to 14.0 mV and y = 34 mV with the second. The eight 1.68 um fingers carry over twice the current per um of the 6.72 um finger (see the width bins in the README), so the first plan needs about seven times the N width of the second.

## What the balance means for the ring

Both balances of the classic stage lie outside the window in which the ring started at all five corners at 150 mV (55 to 60 um of N unit, with the second plan). With the first plan the balance asks for 190 um of N unit, which would not fit the area limit. The window study therefore chooses the plan and the widths, and `mantle:sizing:balance_60mv` stays in `signoff/pending` until widths that balance at 60 mV are chosen inside a start window.

## Commands

| command | what it does |
|---|---|
| `python -m ulvro.fit` | fits every finger that the table needs and writes `ulvro/acm_lvt_tt.json` |
| `python -m ulvro.size VARIANT` | prints both balance points of each plan and their difference |
| `python -m ulvro.size VARIANT --method acm` | the fitted model only, in about a second |
| `python -m ulvro.size VARIANT --method dc --write PLAN --to FILE` | writes a sizes file at that plan's balance, naming its generator and method |

Without `--to`, `--write` replaces `netlists/<variant>/ulvro.sizes.json`. The written file keeps the committed N0:N1:N2 and fingers per unit, rounds the N finger to the 5 nm grid, and takes the plan's P fingers.
