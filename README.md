# MANTLE

MANTLE is a Python library of matched layout primitives for SKY130, built on `klayout.db`. It draws its own low-Vt MOSFET rows with tied dummies, its own guard rings and deep n-well tubs, and it is proved on `ulvro`, a 13-stage ring of 6T Schmitt-trigger stages for thermoelectric cold start that must start at 150 mV at 27 °C, the specification's temperature. The ring comes in two variants: classic (`st`), with every nfet body on `vss` and every pfet body on `vdd`, and bulk-driven (`stb`), with every body tied to its own gate. At a few thermal voltages every device is in weak inversion and the stage gain depends on how well the N and P networks balance, so the layout keeps both networks interleaved about one centre.

## The classic stage

`st_stage` is the ring's stage. N0 and N1 are in series from `vss` to `out` with their gates on `in`, and N2 feeds the N0-N1 node from `vdd` with its gate on `out`. The P network mirrors it. Every device has L = 0.5 um.

Each network is one row, a `CentroidArray` with a tied dummy at each end, placed by `mantle.placer` from the sizes file. With the committed finger counts of 4:4:4 the N row is A C C B B A A B B C C A (A = N0, B = N1, C = N2), which puts every device on the row's centre. The P row holds one finger of each device, of unequal width, and is placed B A C (P1, P0, P2) with each finger on an island of its own: three single fingers cannot share a centre, so each carries the least offset that the checker derives from the finger widths. Both rows end on their supply diffusion, and a dummy has its gate and both diffusions on that supply. The N row sits in a p+ guard ring at `vss` and the P row in an n+ guard ring, in an n-well at `vdd`. The gate of `in` is contacted at the left end of each row and `out` at the right end, next to their columns.

The committed sizes are:

| device | units | fingers per unit | finger | total width |
|---|---|---|---|---|
| N0, N1, N2 | 1 | 4 | 27.025 um | 108.1 um |
| P0 | 1 | 1 | 6.72 um | 6.72 um |
| P1, P2 | 1 | 1 | 3.36 um | 3.36 um |

The start-window study chose them (`doc/sizing.md`): the P finger plan `one_6p72_3p36` with N0:N1:N2 = 1:1:1 and the N unit at the centre of the ring's start window at 150 mV, which runs from 77.0 to 139.2 um. In both committed sizes files every pfet is at least 3.36 um wide in all (`tests/test_sizes.py::test_no_pfet_below_3_36_um`), so that one eighth of it is still a legal 0.42 um device for the `pfet_eighth` fault. The sizes reader does not refuse a narrower pfet. The build draws it and prints a warning that names it and says that the one-eighth fault cannot be drawn from it.

| port | layer | net |
|---|---|---|
| `in` | met1 column, left | gates of N0, N1, P0, P1 |
| `out` | met1 column, right | N1 and P1 drains, gates of N2 and P2 |
| `vdd` | met1, n+ ring | P row sources, N2 |
| `vss` | met1, p+ ring | N row sources, P2 |

The stage measures 14.660 um by 40.240 um, as `make` prints, and signoff's `st_stage.area_um2` is 589.92 um² (`signoff run signoff/ulvro.toml -D variant=st`).

## The classic ring

`ulvro` in the `st` variant holds thirteen `st_stage` instances in two rows, stages 1 to 7 left to right above and stages 13 to 8 left to right below, so that the ring folds at both ends. The upper row is mirrored about x and the lower row about y, so both rows of P rings face a channel between the rows, and every `in` and `out` column can be reached from that side. A stage whose sizes file entry overrides the others is placed as its own cell (`st_stage_7`, for example) at its number.

The lower row is spread so that stage 8's `in` column lies under stage 7's `out` column and stage 13's `out` column under stage 1's `in` column. The two nets that turn (`o7` and `o13`) then cross the channel as straight met1 columns. The other ring nets run on one met1 track per row, set between the tops of the supply columns beside the rings and the VDD strap. A link's top-level met1 is the driver's `out` column lengthened by 7.31 um to the track and a wire along the track, 1.46 um long in the upper row and 4.42 um in the lower row. Each turn is one met1 column of 11.23 um.

A met1 strap over both rows of P rings fills the channel and carries `vdd`. It is 101.44 um long and 2.71 um wide, the height of the channel. Met1 straps over the N rings, outside both rows, carry `vss` and are joined by a bar at the left, all 1 um wide. Every strap is narrower than the 3 um at which the wide-metal spacing rules start. `tests/test_ulvro.py::test_top_level_met1_of_the_links_turns_and_straps` measures these figures on the ring of the committed sizes.

| port | layer | place |
|---|---|---|
| `vdd` | met1 | left end of the VDD strap in the channel |
| `vss` | met1 | foot of the VSS bar at the left |
| `o1` to `o6` | met1 | link between stage k and k+1, upper row |
| `o8` to `o12` | met1 | link between stage k and k+1, lower row |
| `o7`, `o13` | met1 | the turn's column, in the channel |

The ring measures 104.600 um by 83.760 um (8,761.3 um², against the specification's 10,000 um², from `signoff run signoff/ulvro.toml -D variant=st`). It passes signoff DRC, LVS (195 devices and 15 ports) and PEX. The `pfet_eighth` fault draws stage 7 as `st_stage_7` with its pfets at one eighth, and signoff's faults check finds the start row failing with it (swing ratio 0.306 at sf). Signoff DRC and LVS of the ring with that override were run only for the earlier sizes (6,855.4 um², on a scratch copy outside CI), not for these.

At 150 mV the ring does not start at sf, −40 °C or at fs, 85 °C, and it is very slow to start at ss, −40 °C. The other crossings of the corner study have not been run by the project.

The wiring capacitance of each ring net is the sum of every capacitor on that net in the netlist that signoff extracts (`build/signoff/ulvro-st/netlists/ulvro.spice`). `python -m mantle.wirecap NETLIST NET ...` prints it for each net, with the least and the greatest, and `make check` prints it for `o1` to `o13` after signoff. The reader takes only what the extracted netlist holds: comments, `.global` cards, one `.subckt` with its `.ends`, and within it `X` instances with `name=value` parameters and `R` and `C` lines of exactly two nodes and one positive value. Anything else, such as a garbled line, a second value, a multiplier (`m=4`), a zero or negative capacitance, an `.option` card or an element outside the subcircuit, is an error that names its file and line, and nothing is summed. In the `st` run of `make check` in CI at 2c8a144 the least is 63.42 fF (`o4`, and `o1` the same) and the greatest 63.86 fF (`o13`). The stage's own columns, straps and gate contacts hold almost all of it.

`tests/test_wirecap.py::test_ring_net_against_the_hand_calculation` compares `o1` with a hand calculation on the drawn GDS. The net's wires are traced on poly (field only), li1, met1 and met2 with KLayout regions. Each layer's area and perimeter are multiplied by the kit's area and fringe capacitance, and every edge that faces a wire of another net within 2 um adds the kit's sidewall coupling. The values come from `sky130A.tech`, extract style `ngspice`. The hand calculation gives 47.19 fF against 63.42 fF extracted, 25.6% low (the test run with `pytest -s` on the tree of 2c8a144), close to the 30% that the test allows; with the earlier sizes (27.5 um fingers, b8c23fe) it was 48.61 against 55.18 fF, 11.9% low. What the hand calculation leaves out has not been traced. The test still fails an extracted value halved or doubled. Without the sidewall term the calculation gave 22.8 fF with the earlier sizes, in a run outside the tests, because most of the net's capacitance is coupling to the neighbouring stripes of the long fingers.

## Router

`mantle.route` wires a cell on fixed tracks. A `TrackGrid` has horizontal met1 tracks at 0.34 um, vertical met2 tracks at 0.46 um and horizontal met3 tracks at 0.63 um. `mantle.tech` derives each pitch from the via pads and the spacing rules. A met1 pad sits beside a wire on the next track, so a met1 via blocks its neighbour tracks over the pad's length. On met2 and met3 the pads fit side by side.

Every shape that the `Router` draws belongs to a net, and so does every shape of a placed cell that touches one of its ports. Other shapes of a placed cell block every net. A wire, via, strap or port that would touch another net's shape, or come closer than its layer's spacing rule (Euclidean, as the kit's deck measures), is refused with both nets named, and nothing is drawn for it. The router never moves a wire to get round a refusal. It also refuses a shape in a keep-out box, a shape outside its grid, a point that is off the tracks of a via's layers, and a strap wider than 3 um both ways. `join` brings pins to a track. A pin across the track is lengthened onto it, and a pin on the metal below is reached by a via on the nearest track. Via stacks run from li1 to met4, with the pads grown along their track to the area rules.

`router_test` holds a patch of eight met1 and eight met2 tracks, every track used from end to end, with one via on every track beside its neighbours' wires. Each of the eight nets drives the gate of its own nfet, so a short between two tracks shows in LVS. It passes signoff DRC and LVS (8 devices and 9 ports).

## The bulk-driven tile

The bulk-driven ring is tiled by ring net, not by stage. Tile k holds every device whose gate is on `ok`: N0, N1, P0 and P1 of stage k+1, and N2 and P2 of stage k. Because every gate in the tile is on `ok`, the tile's nfets share one tub and its pfets one n-well, both tied to `ok`. `stb_tile` draws tile k with its ring net as `o`.

The N row sits in a tub of its own, with a p+ ring on `o` as its body contact, and the P row sits below it in an n+ ring and n-well on `o`. The n-well is 4.5 um (`nwell.7`) from the dnwell, and a p+ tap on `vss` in that gap ties the substrate. Each row ends on the supply of its stage-k device, so the N row ends on `vdd` beside N2 and the P row on `vss` beside P2, and the dummies are tied to that supply. N2 shares only its supply with the other two devices, so the placer gathers it at both row ends and interleaves N0 and N1 between them as a mirror image, with one diffusion break on each side. The P row is placed the same way.

| port | layer | net |
|---|---|---|
| `o` | met1 column, left | ring net ok: every gate, the tub and the n-well |
| `onext` | met1 column, right | ok+1, the N1 and P1 drains |
| `x`, `y` | met2, left edge | stage k's inner nodes, at N2 and P2 |
| `xnext`, `ynext` | met2, right edge | stage k+1's inner nodes |
| `vdd` | met1 column, left | N2, P0 and the tub's n+ tap |
| `vss` | met1 column, right | N0, P2 and the substrate tap |

The committed `stb` sizes give a Wn unit of 26.44 um, the stage's 60 mV balance, as eight fingers of 3.305 um, with N0:N1:N2 = 2:1:1, and the P plan `one_6p72_3p36`: P0 one finger of 6.72 um, P1 and P2 one of 3.36 um each (`doc/sizing.md`; the ring starts at all five corners over the whole sweep of 20 to 200 um with this plan). The tile measures 33.280 um by 23.485 um, as `make` prints, and signoff's `stb_tile.area_um2` is 781.58 um² (`signoff run signoff/ulvro.toml -D variant=stb`). Thirteen of them take about 10,160 um² before ring wiring, against the specification's 10,000 um² for the whole ring; the floorplan's one dnwell and one P band are not drawn yet. The P row holds one finger of each device and places them P1, P0, P2, so P2 sits at one end only.

The eight fingers per N unit were kept for area, not for latch-up, when the tile was first drawn at 134 um. Magic's rule LU.2.1 allows 15 um from any n diffusion of a tub to its p+ ring. The farthest n diffusion of the committed tile lies 2.715 um from it, of the tile at 134 um with eight 16.75 um fingers (`tests/cases/stb_tile_eight_1p68.sizes.json`) 9.435 um, and with two 67 um fingers per unit it would lie 4.99 um from the ring's side segments (`tests/test_stb_tile.py::test_farthest_n_diffusion_from_the_tap`). On a scratch copy with two 67 um fingers per unit, outside CI, `signoff run signoff/ulvro.toml -D variant=stb --only drc` and `--only lvs` passed `stb_tile` with Magic's full rules and no latch-up error. That tile measures 14.560 um by 84.115 um, and signoff's `stb_tile.area_um2` was 1224.7 um², 8.7% more than the tile of eight 16.75 um fingers (1127 um²). Its two tied dummies are 67 um fingers instead of 16.75 um. The tile does not yet draw stages with sizes of their own, and refuses a sizes file that has them.

The tile's schematic, `netlists/stb/stb_tile.spice`, is typed from the sizes file as the stage's is, one line per finger in the tile's layout order, so every plan that the tile draws has a schematic with the same fingers. The probe's sizes of finding R18 (L = 0.48 um, eight 5.07 um N fingers and two 1.33 um P fingers per unit) give a tile of 711.82 um² that passes signoff DRC and LVS, in a run on a scratch copy outside CI. A sizes file with a stage of its own sizes still gets the schematic of the tile that the other stages share, while its layout is refused.

## Deep n-well tubs

`mantle.wells.DeepNwellTub` isolates p-wells for nfets whose body is not `vss`. The caller draws a p+ guard ring on each body net around what the tub holds, and the tub draws around those rings one dnwell, an nwell that encloses the dnwell edge by 0.4 um (`nwell.5`) and reaches 1.03 um inside it (`nwell.6`), one hole in the nwell for each ring at 0.13 um from its tap (`difftap.11`), and an n+ tap ring on the nwell for the supply. Several tubs share one dnwell, parted by nwell strips, which avoids the 6.3 um spacing of separate dnwells.

The strip must be at least 0.845 um wide, one grid step over `nwell.1`. Magic reads each p-well as the taps and diffusions outside the nwell grown by 0.13 um and then closes gaps of up to 0.84 um with square grows. With a strip of exactly 0.84 um, signoff LVS of `tub_pair_test` found its two bodies shorted (ports `g1` and `g2`). Two tubs that are diagonal neighbours must be at least a strip apart along one axis for the same reason.

`tub_pair_test` holds two tubs one strip apart in one dnwell, each with an nfet_01v8_lvt of two 1 um fingers whose body is tied to its own gate (`g1`, `g2`) and a dummy at each row end on `vss`. It passes signoff DRC, LVS with the two bodies as separate nets, and PEX. Signoff's `tub_pair_test.area_um2` is 100.71 um² (`signoff run signoff/ulvro.toml -D variant=stb`).

## Devices

`mantle.devices` draws the low-Vt MOSFET rows. `Mosfet` is one device of any finger count, shared or unshared, with tied dummies at both ends, and `FingerRow` takes an ordered list of fingers, as the stage rows do. W and L are given in um, from 0.42 um and 0.35 um, on the 5 nm grid. Every gate sees 0.28 um of diffusion on each side, to the next gate or to the end of its island, so the end fingers of a row match the inner ones. Fingers that share no diffusion (the fingers of an unshared device, or a dummy beside a drain) get islands of their own, 0.27 um apart. A row may hold fingers of unequal width. Each island then keeps its own width, centred on the row's centre line so that every gate's centroid lies on one line, and the row breaks its diffusion wherever the width changes. A row is planned before it is drawn, so that a cell can place rows by their extents. Where a row is too narrow for its met2 straps to cross the diffusion, the straps go beyond the gate strap band and the met1 stripes are lengthened to them.

### Latch-up and tap columns

Magic's full deck requires every n-diffusion to lie within 15 um of a p+ tap (LU.2, and LU.2.1 in a deep n-well) and every p-diffusion within 15 um of an n+ tap (LU.3). It grows each tap contact by 14.915 um in square steps, so a diffusion is reached when a tap contact lies within that distance of it along x or along y. A row in a guard ring drawn 0.4 um around it is reached from the ring's top and bottom while its widest finger is at most 29.83 um less the row's margins above and below the diffusion (27.47 um for a row of ten fingers of L = 3.38 um), and from the ring's sides while the row is short enough.

Where neither holds, `FingerRow` draws tap columns between fingers. A tap column is a 0.41 um tap one diffusion break (0.27 um) from the islands on both sides, with the implant of the guard ring, contacted up to a met1 column that crosses both gate strap bands. The guard ring joins every column on met1 at its top and bottom, in `place_device`, `RingedRow` and the ring's cells alike. The columns go at the finger boundaries b and n − b, so that a row that is a mirror image stays one and every device keeps its centroid on the row's centre. Each step takes the boundary of the left half farthest to the right that still reaches the leftmost diffusion out of reach, and skips a boundary where the column would come within m1.2 of a gate pad. The placement checker takes the pitch across a tap column as a kind of its own. A row that needs tap columns but is not a mirror image, such as a branch-and-bound placement of 6:3:3 fingers, is refused, and so is a row whose gate pads leave it no boundary. The refusal names the rule and the widest finger that the row can draw at its count and length without tap columns. An array of two rows counts only the ring below its lower row and the ring above its upper row.

The reach was compared with Magic's `drc(full)` style on devices drawn in their guard rings without tap columns, in runs outside CI. A ten-finger row of L = 3.38 um is clean at 27.47 um and fails at 27.48 um, as an nfet (LU.2) and as a pfet (LU.3). A four-finger nfet of 34 um is clean at L = 4.47 um and fails at L = 4.475 um. The ten-finger row of 31.58 um as an nfet in a deep n-well tub fails LU.2.1 at five places without tap columns and is clean with them. `tests/test_latchup.py` holds the same edges. In the same way, 24 configurations drawn at random (seed 31, fingers of 20 to 40 um, L from 0.35 to 5 um, 1 to 24 fingers, shared or not, either gate side, one or two dummies, nfet or pfet) were drawn in their guard rings and were clean with Magic's full deck, 14 of them with tap columns. Every cell of both variants was drawn again with tap columns in the code and none of them needed one, so their GDS is unchanged.

### The range cell

`mosfet_range_test` holds the fixed configurations of `tests/cases/mosfet_range.json`, from one 0.42 um finger to four fingers of 27.5 um, odd and even counts, shared and unshared. Two rows need tap columns. One is a pfet of ten shared 31.58 um fingers of L = 3.38 um, which failed LU.3 at five places before tap columns were drawn. The other is an nfet of fourteen unshared 30 um fingers of L = 2 um, which fails LU.2 at twelve places without them. Each gets two columns. Each device sits in its own guard ring with its own drain, gate and source ports (`d1`, `g1`, `s1` and so on), and its dummies are tied to its source. The nfet rings are joined to `vss` under the cell and the pfet rings to `vdd` over it, and the cell lists `vss` only when it holds an nfet and `vdd` only when it holds a pfet. The schematic, `netlists/st/mosfet_range_test.spice`, is typed from the same cases file by `python cells/mosfet_range_test.py`, which `make` runs, and the layout labels its ports in the schematic's order. `signoff/ulvro-st.cells.toml` gives no port list for the cell, so a new case is judged by LVS with no edit of the schematic or the cells file. The cell passes signoff DRC, LVS and PEX with 47 devices, and signoff's `mosfet_range_test.area_um2` is 6265.2 um² (`signoff run signoff/ulvro.toml -D variant=st` in CI at 0cf405a).

## The sizes file

`netlists/<variant>/ulvro.sizes.json` is the only source of the stage's devices. The layout generator and the netlist writer both read it through `ulvro.sizes`, so the two views always hold the same fingers. It gives the stage count, L, and for each device its unit count, fingers per unit and finger width:

    "n": {"n0": {"units": 2, "fingers_per_unit": 2, "finger_um": 27.5}, "n1": ..., "n2": ...},
    "p": {"p0": ..., "p1": ..., "p2": ...}

Finger width is a sizing variable, because the kit's width bins change the current per um of a pfet_01v8_lvt with the width of its finger. `benches/pfet_width_bins.sp` measures it at |VGS| = |VDS| = 150 mV, 27 °C, L = 0.5 um, with one finger (ngspice 45, tt, as run by `tests/test_width_bins.py`):

| finger | 1.68 um | 3.36 um | 6.72 um | 10 um |
|---|---|---|---|---|
| current per um | 2.38 nA | 1.47 nA | 0.62 nA | 0.60 nA |

A file that is missing, unreadable, not UTF-8 or not JSON is reported once, with its path and the reason, by the netlist writer and by each cell that reads it. A file is refused, with its path, the key and the rule, when a key is missing or unknown, a number is a string or a fraction where a count belongs, the stage count is even or under 3, a finger width or L is not positive, a finger is under 0.42 um (`difftap.2`) or off the 5 nm grid, or L is under 0.35 um (`poly.1b`). A finger wider than 1010 um (where the widest bin of the kit's lvt models ends) and a network row of more than 256 fingers are refused too, and the placer itself arranges at most 256 units, because it seeks a mirrored row's order one unit at a time, by recursion. A pfet under 3.36 um in all is drawn, with the warning described under The classic stage. Every plan that the sizes file can hold is placed (see Matched arrays below). A row with at most one device of odd finger count is a mirror image with every device on the centre. Other counts, such as 2:1:1 fingers, are placed by a search for the least offset, with every finger on its own island, and a row of fingers of unequal width breaks its diffusion wherever the width changes. Counts whose search exceeds the placer's step count (25:13:11 fingers is one) are refused with the counts.

An optional `overrides` entry gives one stage's devices of its own, under the same rules:

    "overrides": {"7": {"p": {"p0": {"units": 2, "fingers_per_unit": 1, "finger_um": 0.42}, ...}}}

That stage is then drawn as its own cell (`st_stage_7`) with its own schematic, and the ring's schematic types its fingers from the override.

## Sizing

`mantle.sizing` holds the reference's limits of a ring in weak inversion as sympy expressions, the ACM weak-inversion current, and its fit to simulated currents. `ulvro/acm_lvt_tt.json` is the fitted table of the kit's lvt devices at each finger width that the stage draws, written by `python -m ulvro.fit` from `benches/acm_fit_nfet.sp` and `benches/acm_fit_pfet.sp`. `python -m ulvro.size VARIANT` prints the N unit at which the stage's networks balance at 60 mV for each P finger plan, from the fitted model and from the drawn stage's trip point in ngspice, and `--write PLAN` writes a sizes file at one of them. `doc/sizing.md` gives the figures and the method.

`benches/startup.sp` is the start-up bench that signoff runs (the `startup` bench of `signoff/ulvro.toml`): a ramped supply, a fixed 100 pA, 10 us kick into `o1`, and a transient run in segments that ends once every ring net has crossed VDD/2 twelve times with one pulse running round the ring, or at 400 ms. Its post script, `python -m ulvro.startup`, prints `swing_ratio`, `started`, `pulses`, `freq_hz`, `supply_ua` and `freq_agree_pct` from the waveform. A mismatch sample can come up with three pulses running round the ring, and the bench measures it only once it runs with one (`doc/benches.md`, Higher modes at start). `tests/test_startup_modes.py` runs such a sample, seed 612320006, on the extracted classic ring of the `st` run. `python -m ulvro.window` runs the same bench over the N unit of each P finger plan at 150 mV and the five corners, and bisects the edges of the start window. The classic ring's 60 mV balance lies under its start window in every plan tried, so it sits at the centre of its widest window (77.0 to 139.2 um, N0:N1:N2 = 1:1:1). The bulk-driven ring's balance lies inside its window, and it sits there.

`benches/trip.sp` and `benches/gain.sp` are the trip and gain benches (the `trip` and `gain` benches of `signoff/ulvro.toml`). Each breaks the loop at `o6` with a source that forces it, and measures stage 7 in place, loaded by stage 8. `o6` ramps from 0 to VDD in 100 s and back in 100 s, in time steps of at most 100 ms, so each direction is a sweep in steps of at most VDD/1000. `python -m ulvro.trip` prints `offset_mv`, the balance point of the ramp up (where `o7` equals `o6`) minus VDD/2, and `hysteresis_mv` when the two directions balance more than two steps apart. `benches/gain.sp` also runs an `.ac` point at 1 Hz at that balance, and `python -m ulvro.gain` prints `gain_dc` (the slope between the points of the ramp up either side of the balance and at least half a step from it), `gain_ac`, `gain_agree_pct`, `gain_sense`, the phase and the step. The sweep is a slow ramp and not a `.dc` sweep, because signoff runs ngspice in HSPICE compatibility, where a `.dc` sweep solves every point from a cold start, and the bulk-driven ring's broken loop has unstable equilibria near its balance that cold starts land on. Two decks that no signoff bench runs go with them, each run by a test of its own. `benches/gain_dc.sp` takes the classic ring's slope at the balance by `.dc` sweeps, which must lie within 1% of the ramp's `gain_dc` (`tests/test_gain_dc.py`), and `benches/schmitt_dc.sp` sweeps a plain Schmitt trigger by `.dc` with and without `ngbehavior=hsa` (`tests/test_schmitt_dc.py`). `doc/benches.md` describes each bench and gives its figures.

## Matched arrays

`mantle.placer` arranges groups of units, one unit per finger, each with its finger width. For one row it builds half the row and mirrors it, so every group's gate-area centroid sits exactly on the row's centre, and at most one group may have an odd count (its odd unit goes in the middle). Two rows take half of every group in the upper row and the same row turned about the array centre in the lower one. Where the nets are given, the placer picks, among the orders that keep the centre, the one with the fewest diffusion breaks, starting from the supply. Counts that no mirror centres are placed by a branch-and-bound search for the arrangement whose farthest group is nearest the centre, and every unit of such a row gets its own island, so the slots keep one pitch.

`mantle.matched` draws the arrays: `CentroidArray` for any groups, `MatchedPair` for two equal devices and `CurrentMirror` for a diode-connected reference with outputs of integer ratios. Each array ends every row in a tied dummy on its supply and writes its entry of the cell's placement record, `build/records/<variant>/<cell>.json`, described with the checker in `doc/placement.rst`. `python -m mantle.check GDS RECORD` proves centroid coincidence, dummy presence and guard-ring closure on the GDS, without the placer's code, and `make placement` runs it on every record.

| cell | array | pattern | ports |
|---|---|---|---|
| `matched_pair_test` | nfet differential pair, four 2 um fingers each | a b b a a b b a | `d1 d2 g1 g2 s vss` |
| `mirror_test` | 1:4 pfet mirror, two 2 um fingers in the reference | d d d d ref ref d d d d | `d g vdd` |
| `centroid_test` | 4:2:2 nfet bank on one gate, 2 um fingers | a a c b b c a a | `d1 d2 d3 g vss` |

All three have L = 0.5 um and sit in a guard ring on their supply. The pair's sources are on `s`, so its dummies have islands of their own on `vss`. They pass signoff DRC, LVS and PEX. Signoff's area figures are 66.743 um² for the pair, 66.144 um² for the mirror and 64.667 um² for the bank (`signoff run signoff/ulvro.toml -D variant=st`).

## Magic export

`make mag` exports every cell of both variants to Magic, into `build/mag/<variant>/<cell>.mag`, after building the layouts. `python -m mantle.magic VARIANT [CELL ...]` does the same for one variant or some of its cells. For each cell, `mantle.magic` writes a Tcl script that Magic runs with the kit's `sky130A.magicrc` from `PDK_ROOT`, in batch mode (`-dnull -noconsole`) and in a run folder of its own, `build/mag-run/<variant>/<cell>/`, which keeps the script and Magic's log. Cells that do not hold one another are exported side by side, by as many workers as the cores that the process may use (its CPU affinity, as `taskset` or CI sets it).

The script reads the cell's GDS, numbers its ports in the order of the schematic's subcircuit line and saves the cell. A cell that holds others, such as the ring, is exported after them and loads their exports before it reads its GDS, so its `.mag` uses them by name with matching timestamps, and exporting the stage alone exports the ring again. Each port gets the direction that the schematic implies:

| port | class | use |
|---|---|---|
| `vdd` and other names starting with `vdd`, `vpwr` or `vcc` | bidirectional | power |
| `vss` and other names starting with `vss`, `vgnd` or `gnd` | bidirectional | ground |
| reaches only gates and bodies, directly or through an input of a subcircuit in the same file | input | signal |
| reaches the channel of an nfet and of a pfet, or an output of a subcircuit in the same file | output | signal |
| anything else | none | none |

So `st_stage` has `in` as an input and `out` as an output, and every ring net of `ulvro` is an output. The `.mag` is moved into `build/mag/<variant>/` only after Magic has exited cleanly and its ports, read back from the file, match the schematic. The cells of a variant are the ones that its generators in `cells/` draw, as `mantle.build` lists them. A cell name outside that list is refused with exit 2 before anything is written. A missing or unreadable GDS, a GDS without the cell, a schematic port without a label, an unset `PDK_ROOT`, a missing `sky130A.magicrc` or a failed Magic run fails the cell. The export then ends with exit 1 and removes the cell's older `.mag` and the `.mag` of every cell that holds it, even when only the stage was asked for, and empties their run folders. Only the script and log of a Magic run that failed stay, to be read. Every removed file is named on its own line. Which cells hold a cell is read from their GDS, and a cell whose GDS cannot be read is taken to hold what its older `.mag` uses, so another cell's broken layout neither stops the asked cells nor removes their exports. A whole export also removes the `.mag` and the run folder of a cell that is no longer built.

To open the ring in Magic and extract it:

    make mag
    cd build/mag/st
    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ulvro.mag

and at Magic's prompt:

    extract all
    ext2spice lvs
    ext2spice

which writes `ulvro.spice` beside the cells. Magic finds the stage in the same folder. It reports four warnings for each stage, one for each tied dummy, whose diffusions are both on one supply. Signoff's LVS drops those dummies as shorted devices.

`tests/test_magic.py` checks the export of every cell that signoff judges. Magic writes each `.mag` back to GDS, and the XOR with MANTLE's GDS is empty on diff, tap, poly, li1, met1 to met4, nwell and dnwell. Magic regrows the implants, lvtn and the contact cuts when it writes GDS, so those layers are judged by signoff instead: `signoff run signoff/ulvro.toml -D variant=st -D view=mag --only drc,lvs` reads every cell as its `.mag`, with the subcells from `build/mag/<variant>/`, and `make check` runs it for both variants. The test moves one edge of each kept layer out by one grid step in a copy of the GDS, and the XOR finds it on that layer alone. It also swaps `in` and `out` in a copy of the stage's script and finds the swap in the ports read back.

## Repository

| folder | contents |
|---|---|
| `mantle/` | the library: technology and rules, devices, the latch-up reach and tap-column plan of a row, guard rings, wiring, placer, matched arrays and their record, the placement checker, the router, the SPICE statement reader, the reader of extracted wiring capacitance, the layout build, the Magic export, the sizing formulas and weak-inversion fit, the ngspice runner, the balance point and slope of a swept transfer, and the waveform measures (crossings, swing, average, frequency) |
| `ulvro/` | the ring's own code: stage and tile networks and finger order, the sizes reader, the netlist writers, the fitted device table and its generator, the 60 mV balance and the sizes generator, the post scripts of the start-up, trip and gain benches, and the start-window study |
| `cells/` | one layout generator per cell |
| `netlists/` | the sizes files, hand-written schematics of the test cells but `mosfet_range_test`, whose schematic `cells/mosfet_range_test.py` types out, and the stage, tile and ring schematics that `ulvro/netlists.py` types out |
| `benches/` | ngspice decks |
| `signoff/` | the configuration, the cells of each variant (`ulvro-<variant>.cells.toml`), the locked limits and the pending list |
| `doc/` | the design review table, the placement record and checker, the sizing note, the benches and their figures, and in `doc/window/` the window study's reports, each typed by the command in its first lines |
| `tests/` | pytest tests, in `tests/cases/` the fixed configurations of the test cells and the fixed sizes files of the stage and tile tests, and in `tests/faults/` the planted faults |

## Building and checking

The project needs:

- Python 3.11 or newer as `python3` on `PATH` (or `make PYTHON=...`), with `venv`.
- Access to PyPI for the virtual environment, which `make` fills from the pinned `requirements.txt`.
- `PDK_ROOT` pointing at a folder that holds the `sky130A` kit.
- `signoff`, with the Magic, netgen, KLayout and ngspice that it calls, on `PATH`. `signoff` is the project's sign-off. It judges DRC, LVS, extraction and the specification table, and only SIGNOFF PASS on the last line of its output is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- The shared folder with the locked specification beside the project (`../shared`), for `signoff lock` and the lock check of `signoff run`.

Then:

    make
    make check

| command | writes |
|---|---|
| `make` | `.venv/`; for both variants, the stage, tile and ring schematics in `netlists/<variant>/` (tracked, so a changed sizes file shows in `git diff`), the layouts in `build/gds/<variant>/<cell>.gds` and the placement records in `build/records/<variant>/<cell>.json` |
| `make mag` | the layouts as `make` does, then the Magic export of every cell in `build/mag/<variant>/`, with one run folder per cell in `build/mag-run/<variant>/` |
| `make placement` | runs `python -m mantle.check` on every placement record with its GDS, and fails if any property fails |
| `make check` | exports to Magic as `make mag` does and runs `signoff run signoff/ulvro.toml -D variant=<variant> -D view=mag --only drc,lvs` for both variants side by side, then `signoff run signoff/ulvro.toml -D variant=st` and `-D variant=stb` side by side, each whole, into `build/signoff/ulvro-<variant>/`, then the tests as soon as the `st` run ends, beside the rest of the `stb` run (four of them read the `st` run: its extracted ring, the ramp of its gain bench, the extracted ring swept by `.dc` against the run's `gain_dc`, and its start-up deck and header, run again on mismatch sample 612320006; none reads the `stb` run), then `make placement` once both runs have ended, prints `signoff/pending` and all four signoff outputs, and prints the extracted capacitance of each ring net of `ulvro-st` with the least and the greatest |

The commands below are run from the project's root with the project's Python, `.venv/bin/python -m ...`, or as `python -m ...` after `. .venv/bin/activate`. `make` makes `.venv/` with klayout, sympy and the other pinned packages, which a machine's own Python may lack.

| command | options | does |
|---|---|---|
| `python -m mantle.build VARIANT [CELL ...]` | none | draws the cells of a variant, or the ones named, into `build/gds/` and `build/records/` |
| `python -m ulvro.netlists [VARIANT ...]` | none | types the stage, tile and ring schematics of each variant (`st` when none is given) from its sizes file |
| `python cells/mosfet_range_test.py` | none | types `netlists/st/mosfet_range_test.spice` from `tests/cases/mosfet_range.json` (needs `PYTHONPATH=.`) |
| `python -m mantle.check GDS RECORD` | none | proves the placement record of one cell on its GDS |
| `python -m mantle.magic VARIANT [CELL ...]` | none | exports the cells of a variant, or the ones named with every cell that holds them, to Magic |
| `python -m mantle.wirecap NETLIST NET [NET ...]` | none | sums the capacitors of each net in an extracted netlist |
| `python -m ulvro.fit [TABLE]` | none | fits the weak-inversion model to simulated currents and writes the table (default `ulvro/acm_lvt_tt.json`) |
| `python -m ulvro.size VARIANT` | `--method acm` or `dc` (one method only), `--write PLAN` (write a sizes file at that plan's balance with one `--method`, or at `--unit`), `--to FILE` (where `--write` writes, default `netlists/VARIANT/ulvro.sizes.json`), `--unit UM` (write this N unit instead of a balance, at most 1010 um for each N finger of a unit), `--ratio N0:N1:N2` and `--fingers COUNT` (with `--unit`, in the digits 0 to 9, default the committed file's, at most 256 fingers in the N row) | prints the 60 mV balance of each P finger plan, or writes a sizes file |
| `python -m ulvro.window VARIANT` | `--plans A,B`, `--ratio N0:N1:N2` (default 2:1:1), `--fingers COUNT`, `--jobs COUNT` (ngspice runs at once, default the cores that the process may run on), `--report FILE`, `--supplies` or `--kicks` at `--unit UM` for `--corners` (of tt, ss, ff, sf and fs, default `sf,fs`), where `--unit` and `--corners` go with one of the two only | the start window of each P finger plan at 150 mV over the five corners, or the chosen point at other supplies and kicks |
| `python -m ulvro.startup [FOLDER]` | none | the start-up figures of one bench run (FOLDER defaults to `$SIGNOFF_DIR`), as signoff's post script |
| `python -m ulvro.trip [FOLDER]` | none | the trip figures of one run of `benches/trip.sp`, as signoff's post script |
| `python -m ulvro.gain [FOLDER]` | none | the gain figures of one run of `benches/gain.sp`, as signoff's post script |

`make VARIANTS=st` builds and checks one variant. The ring-net comparison, the second reading of the gain ramp and the `.dc` reading of the gain in the tests need the `st` run, so `make VARIANTS=stb check` fails them. Every output is written under a temporary name and moved into place when it is complete, with the mode that the umask gives. A cell that fails to build leaves none of its outputs behind (its layout, its placement record, and the schematics typed from a refused sizes file), and every output that a build removes is named on its own line. A whole build removes layouts and stage schematics that no longer belong to the sizes file. `python -m mantle.build st CELL` builds one cell. `python -m mantle.build`, `python -m ulvro.netlists`, `python -m mantle.check`, `python -m mantle.wirecap`, `python -m mantle.magic`, `python -m ulvro.fit`, `python -m ulvro.size`, `python -m ulvro.window`, `python -m ulvro.startup`, `python -m ulvro.trip` and `python -m ulvro.gain` print their usage with `-h` or `--help`, and refuse an unknown argument before they write anything. `mantle.sizing` is a library with no command, so `python -m mantle.sizing` prints a line saying so on stderr and exits 2 (with `-h` or `--help` it prints the line and exits 0). `python -m ulvro.size` writes its sizes file under a temporary name and moves it into place, so a failed write leaves no file and an older one unchanged. A `--to FILE` that cannot be written (a folder, a path through a file, or a folder that cannot be made or written) stops the command with exit 1 and a message naming it before any balance is sought, and an empty FILE or one ending in `/` is refused with exit 2. `python -m ulvro.window` checks its arguments, the sizes of every point and its `--report FILE` in the same way before the first run. A plan or corner named twice or not known, a `--unit` that is not a finite width, and an empty report name exit 2, and sizes that cannot be drawn or a report that cannot be written exit 1 with the message of the sizes reader or the report's path. A cached `figures.json` that cannot be read is not trusted, and its point is run again.
