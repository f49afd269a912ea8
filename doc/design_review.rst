Design review findings
======================

We keep one row per finding of the plan's design review (R1 to R12), of its second review (R13 to R16), of its third (R17 and R18), of its fourth (R19 and R20), and of the findings that the project added to them (S1 to S20). Each row gives the case that fails, its severity, the fix or the reason for none, and the test or run that covers it. "Not built yet" means that the part holding the fix does not exist, and the part is on ``signoff/pending``.

Figures come from ``signoff run signoff/ulvro.toml -D variant=st`` and ``-D variant=stb`` (signoff 1.6c) and from ``make check``. Runs named "on a scratch copy" were made outside CI, on a copy of the project whose sizes file and signoff configuration were changed as the row says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - A one-eighth fault on a 0.42 um pfet asks for 0.0525 um, which the generator refuses and the kit does not model.
     - high
     - Every pfet of the ring is at least 3.36 um wide, and the N widths scale with it.
     - ``tests/test_sizes.py::test_no_pfet_below_3_36_um`` on the ``st`` and ``stb`` sizes files, and the one-step-under case. A sizes file with a narrower pfet is drawn with a warning that names it, tested by ``tests/test_build.py::test_narrow_pfet_is_drawn_with_a_warning``. The ``pfet_eighth`` fault of each variant (``tests/faults/pfet_eighth_st.patch``, ``pfet_eighth_stb.patch``) writes one 0.84 um finger for P0 and one 0.42 um finger each for P1 and P2 into stage 7, and signoff's faults check catches it on the start row at sf in both variants (``tests/test_faults.py`` applies every patch to a copy). Its swing ratio at tt, ss, ff, sf and fs is 1.016, 0.986, 1.010, 0.306 and 0.922 on the extracted classic ring, and 1.123, 1.010, 1.080, 0.527 and 0.964 on the bulk-driven schematic, against 0.6, so it fails at sf alone (``signoff sim signoff/ulvro.toml startup --samples 0``, and ``-D variant=stb ... --schematic``, on scratch copies of d13dc6b with each patch applied; see R15).
   * - R2
     - A row-end dummy tied to its well's net joins a bulk-driven ring net to a supply.
     - high
     - Rows end on a supply diffusion, and a dummy's gate and both diffusions are on that supply with its body on the well.
     - ``tests/test_devices.py`` (dummy on a signal net refused, dummies on the supply at both ends, a dummy missing at either end found by counting tied gates on the layout) and ``tests/test_stb_tile.py`` (the tile's N row ends on ``vdd`` and its P row on ``vss``, with the dummies on that supply). Signoff LVS of ``tub_pair_test`` passes with its dummies on ``vss`` in tubs whose bodies are ``g1`` and ``g2``, kept apart as two nets, and signoff LVS of ``stb_tile`` passes with its dummies on ``vdd`` in the tub on ``o`` and on ``vss`` in the n-well on ``o``. A dummy tied to its well would join ``o`` to a supply there. ``tests/test_check.py::test_dummy_presence_fails_with_its_reason`` fails a dummy tied to ``out``, and ``make placement`` finds every dummy of both variants on its array's supply, with the nets taken from the GDS.
   * - R3
     - Tracks at the least met1 pitch cannot hold a via pad beside a used track.
     - medium
     - Track pitch set by the via pad, and a via reserves its neighbouring tracks.
     - ``mantle.tech.track_pitch`` gives 0.34 um on met1 (a pad beside a wire) and 0.46 um on met2 (pads side by side) from the rule names, tested in ``tests/test_route.py::test_pitches_come_from_the_via_pads``. The router checks every shape against every other net's shapes, so a met1 via refuses a neighbour's via over its pad (``test_a_met1_via_blocks_the_neighbour_track_over_its_pad``), two met2 vias side by side pass (``test_met2_vias_side_by_side_fit``), and a neighbour at the spacing rule passes while one 5 nm closer is refused, on met1 and met2 (``test_spacing_to_a_neighbour_at_the_rule_and_one_step_closer``). ``router_test`` holds one via on every track of an eight by eight patch whose tracks are all used from end to end, each net on the gate of its own nfet, and passes signoff DRC and LVS (8 devices and 9 ports match).
   * - R4
     - The router cannot reach the MIM top plate on met4.
     - medium
     - Via stacks to met4, a MIM primitive with met3 and met4 ports, capm keep-outs.
     - Via stacks from li1 to met4 with the area rules met on every pad (``tests/test_route.py::test_stack_from_li1_to_met4_meets_the_area_rules``), refused whole when one pad would short (``test_stack_is_refused_whole``). The router's keep-out list refuses a wire over a keep-out box on every layer or on the layers named (``test_keepout_refuses_every_track_over_it``, ``test_keepout_of_one_layer``). The MIM primitive and its one-capacitor test cell are not built yet, so the reach of the top plate on met4 stays open for the doubler (``mantle:cell:cpdbl``).
   * - R5
     - A signed gain slope fails a magnitude limit and disagrees with the .ac magnitude.
     - low
     - The bench prints magnitudes and reports the sign in ``gain_sense``.
     - Not built yet (gain bench).
   * - R6
     - A ring that does not start voids its run instead of counting a miss.
     - high
     - ``started`` and ``swing_ratio`` come from the waveform in the post script.
     - ``ulvro/startup.py`` takes ``started`` and ``swing_ratio`` from the waveform, and ``freq_hz`` and ``freq_agree_pct`` are the bench's ``may_fail``. ``tests/test_startup.py`` holds a flat waveform to ``started = 0`` and a swing ratio of 0, one net at a quarter swing among twelve full ones to 0.25 and ``started = 0``, the start limit just under and just over 0.6, nets in another column order and the weak net at either place to the same figures, and a missing or garbled file, a deck and waveform that disagree, and a stuck ring given a frequency, to an error, never a 0. ``signoff sim signoff/ulvro.toml startup --corner tt --schematic --at vdd=0.03 --samples 0`` (classic ring, 30 mV, under the Schmitt-trigger limit) printed ``swing_ratio = 0``, ``started = 0`` and ``supply_ua = 0.000782919``, a measured miss, on the tree of 2c8a144 outside CI. Signoff's runs of both variants in CI at 2c8a144 measured the pfet_eighth rings at sf as misses (swing ratios 0.306 and 0.527), not voided runs.
   * - R7
     - Both variants share one name, one pending list and one set of faults.
     - medium
     - ``name = "ulvro-$variant"``, per-variant paths for GDS, netlists and sizes, and a cell list for each variant in ``signoff/ulvro-<variant>.cells.toml``.
     - ``make check`` runs ``signoff run signoff/ulvro.toml -D variant=st`` and ``-D variant=stb`` side by side into ``build/signoff/ulvro-st`` and ``build/signoff/ulvro-stb``. The area row is narrowed to ``ulvro-stb``, the only variant whose ring is not laid out yet, and ``signoff lock`` passes with it. The faults ``placer_rows`` and ``ring_gap`` are listed in ``signoff/ulvro.toml`` for both variants, and ``output_short`` in ``signoff/ulvro-st.cells.toml`` for the classic ring alone, because the bulk-driven ring has no layout to short yet.
   * - R8
     - A centroid tolerance of one grid step lets a one-step error pass.
     - low
     - Centroids exact in integer database units, no tolerance.
     - ``tests/test_check.py::test_unit_moved_by_one_grid_step_fails`` moves one unit of an eight-unit row by 5 nm, which fails, and the symmetric row passes. The checker compares ``fractions.Fraction`` values of nm and nm² with no tolerance.
   * - R9
     - A start at one width gives no margin at sf and fs.
     - high
     - Width chosen by the lowest supply at which the ring still starts at sf and fs. The schematic is split into fingers as the layout is.
     - Finger split: the stage and ring schematics are typed from the sizes file in the layout's finger order (``tests/test_netlists.py``, ``tests/test_stage.py``), and signoff LVS of ``st_stage`` compares the widths. The margin study is ``python -m ulvro.window VARIANT --supplies`` at the chosen point of each ring (``doc/window/st_supplies.md``, ``doc/window/stb_supplies.md``, ``doc/sizing.md``): the bulk-driven ring starts at sf down to 110 mV and at fs down to 130 mV, and the classic ring starts at both at 150 mV and at neither at 130 mV. The classic ring therefore has no measured supply margin at the steps run, and its width margin is 28.8% to either edge of its window.
   * - R10
     - Single-unit pfets cannot share a centre with the others.
     - medium
     - pfets of 3.36 um and more, placed 4:2:2 like the N devices.
     - With 4:2:2 fingers ``st_stage`` draws both rows as A B C A A C B A, and ``tests/test_stage.py::test_stage_of_four_two_two_fingers_draws_them`` measures ten 1.68 um and ten 27.5 um channels on the written GDS. The committed classic stage has 4:4:4 N fingers, drawn A C C B B A A B B C C A, and one P finger of each device (``test_committed_stage_draws_the_sizes_file``): those three cannot share a centre, so each carries the least offset that the checker derives from the finger widths. ``make placement`` passes every clean array of both variants (the three test cells, ``st_stage`` and ``stb_tile``), and ``tests/test_faults.py`` shows the ``placer_rows`` and ``ring_gap`` patches failing centroid coincidence and guard-ring closure on every one of them. Signoff's faults check catches both in each variant.
   * - R11
     - A ring at its DC point stays there in simulation.
     - high
     - A fixed 100 pA, 10 us kick into one net at every corner and sample.
     - The start-up bench injects 100 pA for 10 us into ``o1`` after the supply ramp at every corner and sample (``benches/startup.sp``). Outside CI, ``python -m ulvro.window VARIANT --kicks`` ran the chosen point of each ring at sf and fs with that kick, with it on ``o7`` and with -100 pA into ``o1``. Every run started, with the same swing ratio to two places (``doc/window/st_kicks.md``, ``doc/window/stb_kicks.md``).
   * - R12
     - A swing measured on one net passes a weak stage.
     - high
     - ``swing_ratio`` is the least swing over all 13 ring nets.
     - ``swing_ratio`` is the least peak-to-peak swing over all 13 ring nets in the window (``ulvro/startup.py``). ``tests/test_startup.py::test_one_net_at_a_quarter_swing_among_twelve_full_ones`` prints 0.25 and ``started = 0``, and ``test_the_weakest_net_sets_the_swing_wherever_it_lies`` holds the weak net at ``o2`` and at ``o11``. The ``pfet_eighth`` fault of each variant fails the start row at sf through this figure in signoff's faults check.
   * - S1
     - A placer that lays a pair out as A A B B records offsets of one finger pitch, and a checker that trusts the record passes it.
     - high
     - The checker derives the least offset from the unit counts and rows, without placer code, and fails a larger one.
     - ``tests/test_check.py::test_abba_passes_and_aabb_fails`` fails an A A B B pair whose record agrees with the layout and passes A B B A. ``test_least_offset_by_hand`` and ``test_double_width_finger_on_the_centre_is_one_pitch_from_the_least`` compare the checker's own search with hand calculations, and ``tests/test_placer.py::test_pattern_and_its_offset_equal_the_checkers_least`` shows the placer reaching that least for 4:2:2, 1:4, 2:1:1, 1:1 and 3:1.
   * - S2
     - With four units drawn as eight fingers, one eighth of a 1.68 um pfet finger is 0.21 um, so ``pfet_eighth`` stops at the build.
     - high
     - The fault scales each device's total width and draws fewer fingers (one 0.42 um finger for P1 and P2, two for P0). The 3.36 um unit stays.
     - ``tests/test_sizes.py::test_eighth_of_a_finger_is_refused`` shows the refusal of 0.21 um fingers. The stage-7 override with fewer fingers is built (R15). The plan that both rings now take has one P finger a device, and its fault draws one 0.84 um finger for P0 and one 0.42 um finger each for P1 and P2. The ``pfet_eighth`` fault of each variant is caught by signoff's faults check (R1).
   * - S3
     - The area budget leaves out dummies and diffusion breaks. The drawn classic stage is 457.35 um², so thirteen stages take about 5,950 um² before ring wiring, against the plan's 4,000 um² for the whole classic ring. The drawn bulk-driven tile, at a Wn unit of 134 um, is 1127 um² (signoff's ``stb_tile.area_um2``), so thirteen tiles take about 14,650 um² before ring wiring, against the specification's 10,000 um² for the whole ring.
     - high
     - The bulk-driven widths are fixed only from a drawn tile with its neighbour, with N rows ending on VDD beside N2, and 1:1:1 swept at every corner.
     - The classic ring is drawn whole at the window study's sizes, 8,761.3 um² (104.600 um by 83.760 um), which signoff's area row passes against 10,000 um² in the ``st`` run (it was 6,845.1 um² at the earlier sizes). ``stb_tile`` is drawn alone, with its N row ending on ``vdd`` beside N2 (``tests/test_stb_tile.py``), at 781.58 um² with the window study's sizes. N0:N1:N2 = 1:1:1 was swept at every corner in the window study for the chosen plan of each ring (``doc/sizing.md``): the bulk-driven ring starts over the whole sweep at both ratios and keeps 2:1:1, which needs the least N width. The window study's sizes were written from the tile drawn alone. The tile with its neighbour is not built yet, and the rule stands in the ``mantle:cell:ulvro_stb`` row. The area stands in the ``ulvro-stb:spec:area`` row.
   * - S4
     - Two tubs in one dnwell parted by an nwell strip exactly ``nwell.1`` (0.84 um) wide pass DRC, but Magic reads both p-wells as one. Signoff LVS of ``tub_pair_test`` drawn that way, in a run outside CI before the fix, found ports ``g1`` and ``g2`` shorted. Magic's GDS reader grows the taps outside the nwell by 0.13 um into a p-well and closes gaps of up to 0.84 um with square grows, so two diagonal neighbours closer than that along both axes merge too.
     - high
     - The tub refuses a strip under 0.845 um, and measures the gap between two tubs along the axis where it is widest.
     - ``tests/test_tub.py`` (a strip of 0.84 um refused, tubs one grid step closer than the strip refused in both orders, diagonal neighbours 0.6 um apart on both axes refused, a strip of 0.845 um drawn and measured). Signoff LVS of ``tub_pair_test`` passes at 0.845 um with the bodies apart. The diagonal case was reasoned from the Magic technology file and was not run through LVS.
   * - S5
     - The ``stb`` sizes file gave Magic's latch-up rule LU.2.1 as the reason for eight 16.75 um fingers per N unit, saying that two fingers of 67 um would leave n diffusion more than 15 um from the tub's p+ ring. The drawn geometry says otherwise. A 67 um row is 9.18 um wide, and its farthest n diffusion lies 4.99 um from the ring's side segments, against 9.435 um for the committed row.
     - low
     - The sizes file now gives the reason that holds. Eight 16.75 um fingers make a tile of 1127 um² against 1224.7 um² for two of 67 um, with tied dummies of 16.75 um instead of 67 um. Those sizes were kept until the window study chose the N unit (``doc/sizing.md``). The nfet_01v8_lvt model at L = 0.5 um has one bin from 7 um to 100 um, so both finger widths use the same parameters.
     - ``tests/test_stb_tile.py::test_farthest_n_diffusion_from_the_tap`` measures 9.435 um for the tile of eight 16.75 um fingers (the sizes committed then, now ``tests/cases/stb_tile_eight_1p68.sizes.json``), 4.99 um for two 67 um fingers per unit, and 2.715 um for the committed tile of eight 3.305 um fingers that the window study chose, and ``test_tub_n_diffusion_is_near_its_p_tap`` holds every n diffusion of the committed tub within 15 um of its p+ tap. Signoff DRC of ``stb_tile``, which runs Magic's full rules, passes in CI. With two 67 um fingers per unit, signoff DRC and LVS of ``stb_tile`` passed (1224.7 um²) on a scratch copy outside CI.
   * - R13
     - The 60 mV balance of a classic stage lies near 27 um or 190 um of N unit, outside the 55 to 60 um start window.
     - high
     - The window is swept over a fixed range with bisected edges, and the sizes file changes only in the window study.
     - ``python -m ulvro.window`` sweeps the N unit from 20 to 200 um in steps of 10% at the five corners, bisects each window edge to 1 um (``tests/test_window.py`` holds the window finder to a window at either end, no window, two unequal windows in both orders and widths in descending order), and reports each plan's 60 mV balance against its window. ``doc/sizing.md`` records six attempts for the classic ring: no plan puts its balance in its window, the nearest being ``four_3p36`` at 6.1% under it, a ring of 13,943 um² in a scratch build. The classic ring takes the centre of its widest window, 108.1 um with ``one_6p72_3p36`` at 1:1:1 (window 77.0 to 139.2 um), and ``mantle:sizing:balance_60mv`` stays pending for it. The bulk-driven ring's balance lies inside its window in all five plans run, and its sizes file takes the balance of ``one_6p72_3p36``, 26.44 um. Both sizes files were written after a drawn stage and tile gave the area: the classic ring is 8,761.3 um² in signoff, and the tile 781.58 um².
   * - R14
     - Start-up runs as long as four sf periods take 54 to 68 CPU-minutes a variant.
     - high
     - A run ends once every net has crossed VDD/2 the counted number of times, and the sf length is only a cap.
     - The bench's run ends once every net has made twelve crossings, with 400 ms only a cap (``benches/startup.sp``). The CPU time of one start-up run of the extracted classic ring and of the bulk-driven schematic at each corner, and the step times of CI, are in ``doc/sizing.md``.
   * - R15
     - One entry per device for all 13 stages leaves no way to draw one stage's pfets at one eighth, and a new finger count changes every stage.
     - high
     - The sizes file gives every device its units, fingers per unit and finger width, and an optional override of one stage's devices under the same validation. An overridden stage is drawn as its own cell (``st_stage_7``) with its own schematic, and the ring's schematic types its fingers from the override.
     - ``tests/test_stage.py::test_stage_7_override_is_its_own_cell_at_one_eighth`` counts the P channel widths of ``st_stage_7`` on its GDS and the P lines of its schematic and of stage 7 in the ring. ``tests/test_sizes.py`` refuses overrides past each limit, and ``tests/test_build.py`` builds and removes the override cell with the file. The ``pfet_eighth`` fault of each variant writes the override into a copy's sizes file. Signoff rebuilds the classic ring with ``st_stage_7`` in place, or types the bulk-driven ring's schematic, and its faults check finds the start row failing at sf in both. Signoff DRC and LVS of the ring with the override were run only for the earlier sizes, on a scratch copy outside CI. The classic ring with ``st_stage_7`` at one eighth was extracted and simulated at all five corners by ``signoff sim`` on a scratch copy of d13dc6b; its figures are in R1.
   * - R16
     - An XOR on every layer of Magic's round trip fails on a correct export, because Magic regrows implants, lvtn and contacts.
     - medium
     - The XOR covers only the layers that Magic keeps as drawn (diff, tap, poly, li1, met1 to met4, nwell, dnwell), and signoff judges the ``.mag`` views in DRC and LVS, where the regrown layers count.
     - ``tests/test_magic.py::test_round_trip_keeps_every_drawn_layer`` has Magic write every exported cell of both variants back to GDS and finds an empty XOR on each kept layer. ``test_one_grid_step_on_a_kept_layer_is_found`` moves one edge of each kept layer out by one grid step in a copy of the GDS (a one-step square on met3 and met4, which no cell draws) and finds the change on that layer alone. ``test_ports_read_back_in_the_schematic_order`` and ``test_swapped_ports_fail_the_comparison`` hold the port order. ``make check`` runs ``signoff run signoff/ulvro.toml -D variant=st -D view=mag --only drc,lvs`` and the same for ``stb``, and both pass in CI.
   * - R17
     - The drawn ``stb_tile`` at a Wn unit of 134 um is 1127 um² (signoff's ``stb_tile.area_um2``), of which the band below the tub, set by the 4.5 um of ``nwell.7``, is about a third, so thirteen tiles take about 14,650 um² against the 10,000 um² of the area row.
     - high
     - One dnwell for every tub, parted by 0.845 um strips, the thirteen P n-wells in one band beside it, and the N unit from the low end of the start window.
     - Not built yet (the bulk-driven ring layout). The area stands in the ``ulvro-stb:spec:area`` row.
   * - R18
     - A valid bulk-driven sizes file (L 0.48 um, eight 5.07 um N fingers and two 1.33 um P fingers per unit) draws a tile that passes DRC and fails LVS, because ``stb_tile.spice`` was hand-written for the committed sizes.
     - high
     - ``ulvro/netlists.py`` types ``netlists/stb/stb_tile.spice`` from the sizes file, one line per finger in the tile's layout order, and removes it with the ring's schematic when the file is refused. A sizes file that fails to load is reported once, with its path and the reason.
     - ``tests/test_stb_tile.py::test_typed_schematic_holds_the_devices_drawn`` extracts the tile's transistors from its GDS with KLayout (``tests/geometry.py``) and compares each device's finger count, W and L, the device named by its nets, with the typed schematic, for the committed file and the five fixed files ``tests/cases/stb_tile_*.sizes.json`` (``probe``, the probe case; ``short``, L = 0.35 um; ``narrow``, 0.42 um N fingers; ``unequal``, P fingers of 6.72 and 3.36 um; ``odd``, N fingers 6:3:3). ``tests/test_build.py`` changes the sizes in a copy and finds no device line of the old schematic, removes the schematic with a refused file, and gives one message naming the file for a file that is missing, unreadable, not UTF-8, not JSON, of the wrong schema, of the other variant or with an override of stage 14. Signoff DRC and LVS of ``stb_tile`` passed for the ``probe``, ``short`` and ``narrow`` files in runs on scratch copies, and for the ``unequal`` and ``odd`` files in the runs that ``doc/placement.rst`` names, none of them in CI.
   * - R19
     - A dnwell on each tile's own net needs thirteen dnwells 6.3 um apart, about 9,750 um² before wiring at a Wn unit of 70 um, and a one-tile test cell hides that cost.
     - medium
     - The option is dropped. The bulk-driven ring uses one shared dnwell and one P band, and its N unit is at most about 100 um.
     - Not built yet (the bulk-driven ring layout). The area stands in the ``ulvro-stb:spec:area`` row.
   * - R20
     - Magic books a tub as a p-well over dnwell overlap at 120 aF/um² with no junction, about a quarter of the kit's pw2dn capacitance, so the frequency of the bulk-driven ring comes out optimistic.
     - medium
     - The bulk-driven start-up bench also runs with the kit's pw2dn diode on every ring net, sized from the drawn tub, and the frequency is quoted both ways.
     - Not built yet (start-up bench and the bulk-driven ring layout).
   * - S6
     - ``mantle/wirecap.py`` held 699 lines, with 404 lines of tests, that read the kit's Magic technology file and evaluated Magic's own area, fringe, sidewall and side-overlap model on the drawn GDS, and ``make check`` failed when an extracted ring net left 35% of it. That is a second extractor auditing signoff's pex check.
     - medium
     - ``mantle/wirecap.py`` only sums the capacitors of each named net in the extracted netlist and prints the least and the greatest. One ring net is compared once with a hand calculation.
     - ``tests/test_wirecap.py::test_ring_net_against_the_hand_calculation`` traces ``o1`` on ``build/gds/st/ulvro.gds`` with KLayout regions and takes each layer's area and perimeter times the kit's area and fringe values, with the kit's sidewall value on every edge that faces another net's wire within 2 um. It gives 48.61 fF against 55.18 fF in the netlist of the ``st`` signoff run, within the test's 30%, and the test fails the extracted value halved or doubled. Area and fringe alone gave 22.8 fF in a run outside the tests, too far below the extracted value to catch a halved one, so the sidewall term stays in. ``test_hand_sum_of_one_met1_strip`` and ``test_hand_sum_couples_a_facing_strip_of_another_net`` compare the hand sum with numbers worked out for drawn strips. The reader's tests sum a fixture netlist, pick the least and greatest in either order, and refuse a missing file, a capacitor without a value, an unknown suffix and a netlist without a subcircuit.
   * - S7
     - A pfet of 31.58 um, L = 3.38 um and ten shared fingers (a row about 46 um long) was drawn without a word and failed Magic's LU.3 at five places along the middle of its row, out of reach of its guard ring above, below and at the sides.
     - high
     - ``FingerRow`` calls ``mantle.latchup``, which finds the diffusion out of the 14.915 um reach of Magic's latch-up rules (LU.2, LU.2.1 and LU.3) from a ring drawn around the row and chooses tap columns at mirror-image finger boundaries. The row draws each column, joined to the guard ring on met1. A row that is not a mirror image, or whose gate pads leave no boundary, is refused with the rule and the widest finger at its count and length. The placement checker takes the pitch across a tap column as a kind of its own.
     - ``tests/test_latchup.py::test_vertical_reach_edge`` and ``test_horizontal_reach_edge`` hold the edges that Magic's ``drc(full)`` style gave on rings drawn without tap columns (27.47 um clean and 27.48 um failing for ten fingers of L = 3.38 um, nfet and pfet; L = 4.47 um clean and 4.475 um failing for four 34 um nfet fingers), in runs outside CI. ``test_side_reach_edge`` and ``test_reach_across_the_row_counts_only_the_sides_of_its_ring`` take the reach one grid step either side of each limit on bare islands. ``test_leftmost_diffusion_out_of_reach_whatever_the_island_order`` gives two islands out of reach in both orders, and ``test_refusal_names_the_widest_finger_that_its_ring_reaches`` covers each side of the ring. ``test_matched_row_keeps_its_centroids_across_tap_columns``, ``test_row_that_is_no_mirror_image_is_refused_with_the_widest_finger`` and ``test_row_whose_gate_pad_takes_the_only_place_is_refused`` cover the plan. ``tests/test_devices.py::test_wide_pfet_row_gets_tap_columns_in_mirror_pairs`` and ``test_guard_ring_joins_each_tap_column_and_refuses_one_outside`` cover the columns as drawn. The plan moved out of ``FingerRow`` at 0fbb51d, and every cell of both variants was the same by KLayout XOR on every layer before and after (a script outside the repository, on builds of bd9c76d and 0fbb51d). ``tests/test_check.py::test_tap_columns_keep_their_own_pitch`` passes equal columns and fails one 5 nm wider, in both orders. ``tests/cases/mosfet_range.json`` holds the failing pfet and an nfet of fourteen unshared 30 um fingers of L = 2 um, which failed LU.2 at twelve places without tap columns, and signoff DRC and LVS judge both in ``mosfet_range_test`` in every CI run. Its schematic is typed from the same file (``tests/test_mosfet_range.py::test_committed_schematic_is_the_one_typed_from_the_cases_file``).
   * - S8
     - The Magic export kept a stale ``.mag`` when the asked cell's GDS was missing (exit 2), exported the ring against an older stage and then removed the stage's ``.mag`` (exit 0), kept the ring's ``.mag`` when the stage failed for an unset ``PDK_ROOT``, left the previous run's files in a failed cell's run folder, removed an asked cell's ``.mag`` because another cell's GDS was truncated, and started one worker per core of the machine whatever the affinity.
     - medium
     - The cells of a variant are the ones its generators draw. A failure removes the cell's ``.mag``, the ``.mag`` of every cell that holds it and their run folders, names every removed file, and exits 1. A failed Magic run keeps only its own script and log. A cell whose GDS cannot be read is taken to hold what its older ``.mag`` uses, so it does not stop the asked cells. The export starts one worker per core in the process's affinity.
     - ``tests/test_magic.py::test_asked_cell_without_its_layout_fails_and_loses_its_export``, ``test_stage_without_its_layout_fails_the_whole_export_and_the_ring``, ``test_kit_that_cannot_be_found_removes_the_asked_stage_and_the_ring``, ``test_failed_export_empties_its_run_folder_and_names_what_went``, ``test_failed_magic_run_keeps_only_its_own_script_and_log``, ``test_unreadable_layout_of_another_cell_spares_the_asked_one``, ``test_unreadable_ring_layout_removes_the_ring_when_the_stage_is_asked``, ``test_usable_cores_follow_the_affinity_and_fall_back_to_the_count`` and ``test_export_starts_one_worker_for_each_usable_core``, each on a scratch copy of the exported ``st`` cells.
   * - S9
     - ``python -m mantle.wirecap`` exited 0 on a netlist with a junk line, a capacitor with a second value, a multiplier ``m=4`` that it ignored and a negative capacitance, and summed what it read.
     - medium
     - The reader takes only the statements of the netlist that signoff extracts: comments, ``.global`` cards, one ``.subckt`` with its ``.ends``, and within it ``X`` instances with ``name=value`` parameters and ``R`` and ``C`` lines of exactly two nodes and one positive value. Anything else is an error with its file and line, and nothing is summed.
     - ``tests/test_wirecap.py::test_statement_that_magic_does_not_write_is_an_error`` refuses the four cases of the finding and a zero capacitor, an ``.option`` card, an element outside the subcircuit, a second subcircuit, a missing ``.ends``, a resistor with a second value and a garbled instance parameter, each with its line. ``test_every_statement_of_the_extracted_netlist_is_read`` sums a fixture with every statement that the extracted netlist holds, and ``test_command_refuses_a_statement_with_its_line_and_sums_nothing`` runs the command on the four cases.
   * - S10
     - ``python -m ulvro.size ... --to PATH`` printed a traceback when PATH was a folder, ran through a file or lay in a read-only folder. ``mantle.sizing.celsius(-300)`` returned a temperature under 0 K, and a fit table under absolute zero failed later with a message that named neither file nor key. ``python -m mantle.sizing`` and ``-h`` exited 0 with no output.
     - low
     - The sizes file is written under a temporary name and moved into place, and a target that cannot be written stops the command with exit 1 and its path, leaving no file. An empty target or one ending in ``/`` is refused with exit 2. ``celsius`` refuses 0 K and below, and the table reader names the file and ``temperature_c``. ``mantle.sizing`` refuses to run as a command and says that it is a library.
     - ``tests/test_size.py::test_unwritable_target_is_named_and_nothing_is_written`` (a path through a file, a folder, a read-only folder and a folder to be made in one, for both write paths; as root the test drops the permission-override capabilities of its thread, and fails if the folder still takes a file), ``test_unwritable_target_stops_the_command_without_a_traceback``, ``test_target_that_names_no_file_is_refused`` and ``test_target_in_new_folders_or_over_an_older_file_is_written``. ``tests/test_sizing.py::test_celsius_at_or_under_absolute_zero_is_refused``, ``test_celsius_just_above_absolute_zero_passes``, ``test_garbled_celsius_is_refused``, ``test_table_just_above_absolute_zero_reads``, the new rows of ``test_garbled_table_is_refused_with_its_path``, ``test_command_is_refused_as_a_library``, ``test_help_says_that_it_is_a_library`` and ``test_module_run_as_a_command_exits_2``.
   * - S11
     - The trip and gain benches swept ``o6`` with ``.dc``. signoff runs ngspice in HSPICE compatibility, where a ``.dc`` sweep solves every point from a cold start. On the bulk-driven schematic the broken loop has unstable equilibria near the balance, with ``o7`` to ``o5`` all near mid-supply, and the sweep landed on them at some points: 17 of the 40 trip samples and the gain run were refused by the post script (several crossings, or a fine sweep that started on another branch), and a run took about 70 CPU-s.
     - high
     - The benches ramp ``o6`` from 0 to VDD in 100 s and back, in time steps of at most 100 ms, so that each step starts from the last one as the circuit does. The post scripts refuse a ramp that does not start, turn and end at 0, VDD and 0, that turns back or steps by more than VDD/1000, or that crosses the input more than once, and ``gain_dc`` is taken between points at least half a step either side of the balance.
     - ``tests/test_trip.py`` (balance just inside and just outside the sweep, both directions in both orders, hysteresis just under and over two steps, flat transfers, three crossings, garbled and missing files, ramps that are not the deck's, the ``.ac`` gain off by two and the 5% limit from both sides, the sense just inside and past 10 degrees, and the classic ring's gain run worked out again from the points of its ramp) and ``tests/test_transfer.py``. ``doc/benches.md`` gives the runs of both decks.
   * - S12
     - ``python -m ulvro.window`` met bad input only after it had started: ``--plans ""`` and ``--unit inf`` gave tracebacks, sizes that cannot be drawn gave a traceback from a run thread, an unknown corner ran ngspice and left run folders (``--corners ../../../../../escape/x`` wrote a ring and a deck outside ``build/window-run``), ``--corners fs,fs`` ran fs twice, ``--unit`` and ``--corners`` without their study were ignored, a ``--report`` that could not be written was found after the sweep or named its temporary file (``--report ""`` exited 0 with no report), a cut-short ``figures.json`` gave a traceback, and ``--jobs`` defaulted to ``os.cpu_count()``.
     - medium
     - Plans and corners are read against the study's own tables, each once, and a run point refuses a variant, plan or corner that is not in them, so none becomes a folder part unchecked. ``--unit`` and ``--corners`` go with ``--supplies`` or ``--kicks`` only, and ``--unit`` must be a finite width. The sizes of every point, each plan's ring and the deck are typed before the first run, and sizes that cannot be drawn exit 1 with the sizes reader's message. The report is checked before the first run, and a later failed write names the report. A cached ``figures.json`` that cannot be read is run again. ``--jobs`` defaults to ``mantle.magic.usable_cores``.
     - ``tests/test_window.py::test_plans_that_name_no_plan_exit_2``, ``test_plan_named_twice_exits_2``, ``test_unknown_plan_fails_before_any_run``, ``test_unit_that_is_no_finite_width_exits_2``, ``test_sizes_that_cannot_be_drawn_exit_1_before_any_run``, ``test_sizes_just_inside_every_bound_go_on_to_the_first_run``, ``test_sweep_with_fingers_under_the_least_width_exits_1_before_any_run``, ``test_corner_that_is_not_the_kits_is_refused_before_any_run``, ``test_corner_named_twice_is_refused``, ``test_point_refuses_a_folder_part_it_does_not_know``, ``test_unit_and_corners_without_their_study_exit_2``, ``test_report_that_cannot_be_written_exits_1_before_any_run``, ``test_report_that_names_no_file_exits_2``, ``test_report_that_fails_after_the_study_is_named_and_no_temporary_file_is_left``, ``test_cached_figures_cut_short_or_garbled_are_run_again``, ``test_intact_cached_figures_are_read_without_a_run`` and ``test_default_jobs_are_the_usable_cores_not_the_machines_count``. Each bad-input test fails if ngspice is called or a run folder is made.
   * - S13
     - ``python -m ulvro.size --unit inf`` printed a traceback, ``--unit 1e300`` was refused as off the 5 nm grid, ``--unit 1e6`` wrote 250 mm fingers, ``--ratio 1000000:1:1`` wrote a million units, ``--ratio 1_0:1:1`` was read as 10:1:1, and a ``--to`` that could not be written was found only after the dc balance had been run. A lopsided row of about 1,000 units ended in the placer with a bare ``RecursionError``.
     - low
     - The sizes reader refuses a finger wider than 1010 um, where the last width bin of both lvt models in the kit's combined library ends and ngspice finds no model, and a network row of more than 256 fingers. The placer refuses more than 256 units, because it seeks a mirrored row's order one unit at a time by recursion and its time grows about as the fourth power of the counts (86:86:84 took 41 s on a loaded machine). ``ulvro.size`` gives both bounds for ``--unit`` and ``--ratio`` with their reason and exits 2 past them, refuses a unit that is not finite, reads ``--ratio`` and ``--fingers`` in the ASCII digits alone, and checks ``--to`` before it seeks a balance.
     - ``tests/test_size.py::test_unit_that_is_no_finite_width_exits_2``, ``test_unit_past_the_widest_finger_is_refused_as_too_wide``, ``test_unit_at_the_widest_and_the_least_finger_is_written``, ``test_unit_under_the_least_finger_is_refused_with_the_sizes_message``, ``test_ratio_past_what_a_row_holds_is_refused_with_the_reason``, ``test_ratio_of_more_units_than_a_row_holds_is_refused_as_it_is_read``, ``test_ratio_just_inside_what_a_row_holds_is_written``, ``test_ratio_in_anything_but_plain_digits_is_refused``, ``test_fingers_in_anything_but_plain_digits_are_refused``, ``test_ratio_of_plain_digits_with_leading_zeros_is_read`` and ``test_unwritable_target_is_refused_before_the_balance_is_sought``. ``tests/test_sizes.py::test_finger_of_the_widest_model_is_taken_and_one_grid_step_wider_refused``, ``test_finger_far_too_wide_is_refused_as_too_wide_not_off_the_grid``, ``test_widest_finger_is_the_end_of_the_widest_bin_of_both_lvt_models`` (reads the bin edge from the kit), ``test_row_of_256_fingers_is_taken``, ``test_row_past_256_fingers_is_refused_with_the_reason`` and ``test_override_past_256_fingers_in_a_row_is_refused``. ``tests/test_placer.py::test_more_units_than_the_placer_arranges_are_refused_with_the_reason`` (996:2:2 and 2:2:253) and ``test_lopsided_row_at_the_limit_is_placed`` (252:2:2 in both orders).
   * - S14
     - ``ulvro.trip`` never read the time column. A ramp written from 200 s down to 0 exited 0, and with hysteresis it printed the offset and the hysteresis with the wrong sign (−5 and −10 mV against +5 and +10 mV).
     - medium
     - The trip post script, and the gain post script through it, read the ramp with its time column and refuse a row whose time does not rise, with the file and the line.
     - ``tests/test_trip.py::test_ramp_written_from_200_s_down_to_0_fails_naming_the_file_and_line``, ``test_time_written_twice_fails_naming_the_file_and_line``, ``test_time_column_missing_fails`` and ``test_hysteresis_read_backwards_in_time_fails_and_forwards_has_its_sign``. The start-up post script's half of the finding (a waveform row written twice, named without its file and line) is ``tests/test_startup.py::test_waveform_row_written_twice_fails_naming_the_file_and_line``.
   * - S15
     - ``mosfet_range_test`` with only pfet cases failed signoff LVS: its typed schematic listed ``vdd`` and ``vss``, and the layout drew the ``vss`` bus only when an nfet was present. The cell's port list in ``signoff/ulvro-st.cells.toml`` was a fixed list, not typed from the cases file, so a new case failed LVS on port order until the list was changed.
     - medium
     - The schematic and the layout list ``vdd`` only with a pfet and ``vss`` only with an nfet, and the layout labels its ports in the schematic's order. The cells file gives no port list for the cell (a list is optional for an analog cell), so the typed schematic decides the order.
     - ``tests/test_mosfet_range.py::test_layout_labels_exactly_the_schematics_ports`` types and draws a pfet-only, an nfet-only and a mixed case file with a new case, and compares the labelled ports, their order and the ring nets with the schematic. ``test_range_cells_port_order_is_left_to_its_schematic`` holds the cells files without a port list for the cell. Signoff DRC and LVS of the committed range cell (47 devices and 38 ports) run in every CI run. Outside CI, ``signoff run signoff/ulvro.toml -D variant=st --only drc,lvs`` passed DRC and LVS on scratch copies of 10dc242 whose cases file held only the first four pfet cases, and only the first four nfet cases, of the committed file.
   * - S16
     - ``python -m mantle.check`` passed a record whose ``guard`` list was empty as NOT APPLICABLE, so a record whose ring was dropped could not be told apart from an array without one.
     - medium
     - Every array gives ``guard`` with one segment or more, or ``unguarded`` with the reason it has no ring. An empty, missing or garbled guard list, a blank reason, or both keys together is an error that names the record and the array. An array with ``unguarded`` is NOT APPLICABLE with its reason. No array of either variant is drawn without a ring.
     - ``tests/test_check.py::test_empty_guard_list_of_a_one_array_record_fails``, ``test_record_without_its_ring_is_an_error_that_names_the_record_and_array`` (11 cases), ``test_closed_ring_passes_and_a_stated_no_ring_is_not_applicable`` and ``test_an_entry_without_a_ring_needs_its_reason_for_the_checker``. ``make placement`` passes every array of both variants in every CI run.
   * - S17
     - The ``.dc`` deck that ``gain_agreement`` speaks of, and that gave the classic ring's first trip figures, was never committed, and the reason for the ramp (a ``.dc`` sweep under ``ngbehavior=hsa`` lands on unstable branches) was shown by no test.
     - low
     - ``benches/gain_dc.sp`` takes the classic ring's slope at the balance by ``.dc`` under ``ngbehavior=hsa``, a coarse sweep to find the balance and then ten steps of VDD/1000 either side, as a second reading of ``gain_dc``. ``benches/schmitt_dc.sp`` sweeps a two-inverter Schmitt trigger of the kit's 1.8 V devices up and down with and without ``ngbehavior=hsa``.
     - ``tests/test_gain_dc.py`` runs the ``.dc`` deck on the extracted classic ring of CI's ``st`` signoff run at tt and 100 mV and holds its slope within 1% of that run's ``gain_dc``. A copy of the sweep with its slope doubled fails, as do the comparison just past 1% from both sides and a missing netlist, figure or run file. With ``pytest -s`` on 3e129f9, against ``signoff sim signoff/ulvro.toml gain --corner tt``, the slope was 5.30588 against 5.30435 (0.029%). ``tests/test_schmitt_dc.py`` holds the hysteresis over VDD/4 without hsa (0.71 V, 1.235 V up and 0.525 V down) and none under hsa, where both directions pass mid-supply at the same inputs and the output falls as the input rises at 0.859 V.
   * - S18
     - A fresh mismatch draw of the extracted classic ring gave sample 612320006 with ``freq_hz = 1719.03`` and ``supply_ua = 0.00655``: its ring came up with three pulses, and the bench took its twelve crossings and its window in that mode. Samples 15 and 34 of the 40 that CI runs did the same, at 1614.07 and 1570.70 Hz.
     - high
     - The deck counts the pulses at every sample as the neighbouring ring net pairs on the same side of VDD/2, counts crossings from the kick, and keeps a window only when the count read 1 at a sample after the kick and at or before its start and reads 1 at a sample in it. Otherwise it drops the window and counts again from the first sample with one pulse after its start, until a window is kept or the cap. The first pass at 4 us now runs only until every net has crossed VDD/2 twice: it decides only whether the 2 us run goes ahead, and run to twelve crossings it took a third of each started ring's CPU time, which CI needed back to stay within its hour. The post script checks t1 and the window's pulses against the waveform, prints ``pulses``, and reports a ring still in a higher mode at the cap with its pulse count and ``started = 0``.
     - ``tests/test_startup_modes.py::test_sample_that_starts_with_three_pulses_is_measured_after_it_drops_to_one`` runs sample 612320006 on the extracted classic ring with signoff's header and start-up file, and holds three pulses from 1 ms to t1, t1 between 4 and 6 ms, and one pulse, a start and 480 to 560 Hz in the window (519.66 Hz in runs at aa6aab0 and 9e5dcd4). ``tests/test_startup.py`` holds a synthetic ring in three pulses before one (``test_three_pulses_before_one_delay_the_window_until_one``), the same counted from the kick (refused), a ring in three pulses at the cap (``pulses = 3``, not started, no frequency), a deck window in three pulses, deck and waveform pulses that disagree in both orders, a t1 before the kick, off the samples, missing or garbled, and the pulse count of fixed patterns. ``doc/benches.md`` (Higher modes at start) gives samples 15 and 34 before and after, and how often and how long the mode lasted over CI's 40 samples. A first form of the deck (aa6aab0) counted from the first sample with one pulse in every run, which lengthened the slow corners' runs, and took the window's start by a ``.meas`` whose ``td`` held t1 to six digits only, so a count could start one crossing late. The bulk-driven ring's signoff run refused 8 of its 40 tt samples and its fs run with the post script's window check. The deck now finds the window's start on the steps that its stop counts. ``test_window_counted_from_the_kick_must_start_after_one_pulse`` keeps a window counted from the kick after the mode drops and refuses one that starts in three pulses.
   * - S19
     - ``.ci/run`` took longer than its hour on two cores: 3648 s at 10dc242, 3901 s at 6a16113 and 3604 s at 00026e1, each on a clean clone under ``taskset -c 0,1`` on this machine. Most of the time went to simulation: the bulk-driven ring's trip runs (about 39 CPU-s each, 40 of them) and the slow corners of the classic ring's start-up runs, whose second pass took steps of at most 2 us on a 43 Hz ring.
     - medium
     - ``benches/trip.sp`` integrates its ramp by Gear's second-order method, which took 12 to 45% fewer Newton iterations on the samples run, with the same offsets. The second pass of ``benches/startup.sp`` takes, for a ring under 500 Hz, a whole multiple of 2 us up to 50 us that keeps at least 500 steps in twice the shortest gap between two crossings of a net in its first pass, and ``ulvro.startup`` refuses a window whose steps are over 2 us and over 1/100 of its period. Other ways were tried and not kept (``doc/benches.md``, The second pass's time step and Gear's method on the trip ramp).
     - ``.ci/run`` at 340b780 on a clean clone with an empty HOME under ``taskset -c 0,1`` took 3184 s (check step 3140 s) while a second ``.ci/run`` (at e4d1f1f, 3381 s) ran on two other cores of the machine, and at c207385, alone on the machine, 2450 s (check step 2427 s). Both were green, with ``ulvro-st`` at SIGNOFF PASS and ``ulvro-stb`` at SIGNOFF OPEN on its pending rows. In the run at 340b780, against the run at 7d1ae0c, every trip offset of both rings moved by at most 0.083 uV, and only four start-up runs changed figures, the classic ring at sf, ss and 80 mV and the bulk-driven ring at sf, the largest by 0.14% in frequency (``doc/benches.md``). ``tests/test_startup.py`` holds a slow ring with steps just under and just over 1/100 of its period, and a fast one just under and just over 2 us.
   * - S20
     - The classic ring does not start at 150 mV at sf, −40 °C or fs, 85 °C, and the README named no temperature.
     - medium
     - The README gives 27 °C and these cases.
     - No project run; ``mantle:study:corner_crossings`` stays open.
