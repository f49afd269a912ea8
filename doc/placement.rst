Placement and its record
========================

A matched array is a set of device groups that share one or more rows. The placer treats each finger as one unit of its group, so a group of two units with two fingers each in the sizes file is four placer units. Every unit has its own finger width. The placer interleaves the units so that each group's gate-area centroid sits on the array's common centre. For one row it builds half the row and mirrors it, which needs at most one group with an odd count. For two rows it gives the upper row half of every group and turns it about the array centre for the lower row. Counts that allow neither are placed by a search for the least offset.

Each array is drawn with a tied dummy at both ends of every row and inside a guard ring of four segments. The cell writes a placement record beside its layout, ``build/records/<variant>/<cell>.json``.

The record
----------

The record is JSON. Coordinates are integers in database units (1 nm), in the frame of the cell's top cell.

.. code-block:: json

   {
     "format": "mantle placement record 1",
     "cell": "st_stage",
     "generator": "cells/st_stage.py",
     "arrays": [
       {
         "name": "n",
         "model": "sky130_fd_pr__nfet_01v8_lvt",
         "supply": "vss",
         "rows": 1,
         "units": [{"group": "n0", "row": 0, "box": [0, 0, 500, 27500], "orientation": "R0"}],
         "dummies": [{"row": 0, "end": "left", "box": [-780, 0, -280, 27500]}],
         "guard": [{"segment": "bottom", "net": "vss", "layers": ["tap", "met1"], "box": [0, 0, 10, 10]}]
       }
     ]
   }

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - meaning
   * - ``units``
     - one entry per active finger: its group, its row (0 is the lowest), the box of its gate (poly over diff) and its orientation, ``R0`` when the group's first diffusion net is on the finger's left and ``MY`` when it is on its right
   * - ``dummies``
     - one entry per dummy gate, with its row, the row end (``left`` or ``right``) and the box of its gate
   * - ``supply``
     - the net that every dummy of the array is tied to
   * - ``guard``
     - the guard ring's segments, one or more, each with its net, the layers that close the ring and its box
   * - ``unguarded``
     - in place of ``guard``, for an array drawn without a ring: the reason, as text

Every array of the project is drawn in a ring, so every record lists its segments. An empty or missing ``guard`` is what a generator that dropped its ring would write, and the checker refuses it. An array that is ever wanted without a ring says so with ``"unguarded": "<reason>"`` in place of ``guard``, which ``CentroidArray.entry(geometries, unguarded=reason)`` writes.

The checker
-----------

``python -m mantle.check GDS RECORD`` proves three properties of every array on the GDS. It uses the record only to know which gates belong to which group, which gates are dummies and where the ring's segments lie.

- Centroid coincidence. The checker measures every gate (poly over diff) on the GDS, gives it to the unit whose box it overlaps, and takes each group's gate-area centroid and the common centre, the gate-area centroid of every unit, as exact rationals. The slots of the array are the positions of its units' gates. Within a row they must lie on one line, one pitch apart inside a diffusion island, one other pitch apart across a break, and a third pitch apart across a tap column (a break with tap drawn between the two gates). The checker then finds, by its own search over every assignment of the groups to those slots, the least value that the largest distance from a group's centroid to the common centre can take. Any group farther than that fails. A gate in the array that no unit or dummy claims fails too.
- Dummy presence. Beyond the first and the last unit of every row there must be a dummy gate over diff, with its gate and both diffusions on one net, and that net must be the array's supply. The nets come from the GDS, through its contacts, metals and labels.
- Guard-ring closure. The tap shapes inside the recorded segments, and separately the met1 shapes inside them, must each merge into one polygon with exactly one hole, and the hole must contain every gate of the array. An array with ``unguarded`` is reported as ``NOT APPLICABLE``, with its reason.

The checker prints one line per property and array, starting with ``PASS``, ``FAIL`` or ``NOT APPLICABLE``, and exits with 1 if any property fails. The following are errors, never a pass. The checker names the file and says why, and exits with 2.

- A record that is missing, is not JSON or lacks a key.
- An array whose ``guard`` is missing, empty or not a list of segments, an ``unguarded`` with no reason, and an array that gives both. The reason names the array (``tests/test_check.py::test_record_without_its_ring_is_an_error_that_names_the_record_and_array``).
- A record that names a cell that the GDS does not hold, or a layer that the checker does not know.
- A group whose units have gates of more than one area, such as fingers of two widths in one group. The least-offset search takes one weight per group (``tests/test_check.py::test_group_with_two_finger_widths_is_an_error``).
- A search that exceeds its node count.

Plans of other shapes
---------------------

The stage and the tile take whatever finger plan the sizes file holds. Two fixed plans of each variant are kept in ``tests/cases/`` and drawn by the stage and tile tests, which compare the drawn channels with the typed schematics:

- ``st_stage_unequal`` and ``stb_tile_unequal`` give P0 one 6.72 um finger and P1 and P2 one 3.36 um finger each. The three P counts are odd, so the placer searches, and P0 takes the middle with P1 and P2 one pitch to either side. Every P finger has an island of its own, centred on the row's line.
- ``st_stage_odd`` (N fingers 2:1:1) and ``stb_tile_odd`` (N fingers 6:3:3) have two odd N counts. N0 stays on the centre and N1 and N2 sit 1/(2m) of a pitch to either side, the least that an odd count m allows.

With each pair of files copied into a scratch copy of the project as its sizes files, ``signoff run signoff/ulvro.toml -D variant=st --only drc,lvs`` and ``-D variant=stb`` passed DRC and LVS for every cell. The unequal plan gives a stage of 514.64 um² and a tile of 1229 um², and the odd plan a stage of 457.35 um² and a tile of 803.62 um². ``make placement`` in the same scratch copies passed every array. The least offsets that the checker found on the drawn islands agree with a hand calculation at an island pitch of 1330 nm (0.5 um of gate, 0.28 um of diffusion on each side and a 0.27 um break): half a pitch (665 nm) for N1 and N2 of the classic 2:1:1 row, one sixth of a pitch (221.67 nm) for the bulk-driven 6:3:3 row, and one pitch (1330 nm) for P1 and P2 beside the wide P0. These runs were made outside CI.

Limits
------

- The checker takes the slots as drawn, with the diffusion breaks where the layout puts them. An array whose breaks make its slots uneven is judged against the best assignment of its groups to those same slots, not against a layout with other breaks.
- The checker's search is fast where every group of an array has the same weight or the counts can be mirrored. With odd counts and unequal weights together it slows down. For 32 slots of 15:9:8 with weights 2:1:1, ``least_offset`` took 22.3 s of CPU time in one row of 430 nm pitch, and in two rows of 16 it stopped at its node count of 2,000,000 after 82.1 s, which is an error and never a pass. These runs called ``mantle.check.least_offset`` of commit f472ab6 directly, outside the tests. No cell of the project has such an array.
- The placer refuses odd counts in two rows, and odd counts in one row whose search passes its step count (25:13:11 is one).
