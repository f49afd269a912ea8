import itertools
import json
import pathlib
import random
from fractions import Fraction

import klayout.db as kdb
import pytest

from mantle import check
from mantle.check import Search, SearchLimit, least_offset, main
from mantle.matched import CentroidArray, PlacementRecord
from mantle.placer import Group
from mantle.tech import LAYERS

# SYNTHETIC ROWS (nm): gates of L x W, 280 nm of diffusion to the next gate or the island end, islands 270 nm apart
L, W, SIDE, BREAK = 150, 420, 280, 270
PITCH = L + SIDE
CELL = "probe"
ALONE = "a row drawn alone, to judge the other properties"  # the sketch's reason for an array without a ring


class Sketch:
    """A cell drawn with klayout.db alone, gate by gate, with the placement record that names its gates."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.units, self.dummies, self.guard = [], [], []
        self.right = 0  # right end of the last row's diffusion

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.Box(x1, y1, x2, y2))

    def row(self, order, ties=("vss", "vss"), moved=None, wide=None, unlinked=None, taps=None):
        """Units named by the letters of order on one island, with a dummy tied to ties[0] at the left and
        ties[1] at the right (None: no dummy). moved shifts one unit by (index, nm); the unit at index wide is
        twice as wide, centred on the row's line; the dummy at end unlinked keeps its right diffusion untied.
        taps maps a unit index to the width of a tap column drawn before it, which ends one island and starts
        the next one, BREAK from the tap on both sides."""
        fingers = ([("dummy", "left", ties[0])] if ties[0] else []) + [("unit", g, None) for g in order] \
            + ([("dummy", "right", ties[1])] if ties[1] else [])
        x, unit, start = 0, 0, 0
        for kind, name, net in fingers:
            if kind == "unit" and unit in (taps or {}):
                tap = x + SIDE + BREAK
                self.box("diff", start, 0, x + SIDE, W)
                self.box("tap", tap, 0, tap + taps[unit], W)
                start = x = tap + taps[unit] + BREAK
            gx, y1, y2 = x + SIDE, 0, W
            if kind == "unit":
                if moved and moved[0] == unit:
                    gx += moved[1]
                if wide == unit:
                    y1, y2 = -W // 2, W + W // 2
                    self.box("diff", gx - SIDE, y1, gx + L + SIDE, y2)
                self.units.append({"group": name, "row": 0, "box": [gx, y1, gx + L, y2], "orientation": "R0"})
                self.box("poly", gx, y1 - 130, gx + L, y2 + 130)
                unit += 1
            else:
                self.dummies.append({"row": 0, "end": name, "box": [gx, y1, gx + L, y2]})
                self.tie(gx, net, name == unlinked)
            x = x + SIDE + L
        self.right = x + SIDE
        self.box("diff", start, 0, self.right, W)

    def tie(self, gx, net, unlinked):
        """Dummy gate and both diffusions joined on li1, labelled with net."""
        top = W + 200
        self.box("poly", gx, -130, gx + L, top + 190)
        self.box("poly", gx - 20, top - 20, gx + L + 20, top + 190)
        self.box("licon", gx - 10, top, gx + L + 10, top + 170)
        sides = [gx - 225] + ([] if unlinked else [gx + L + 55])
        for cx in sides:
            self.box("licon", cx, 125, cx + 170, 295)
            self.box("li1", cx, 45, cx + 170, top + 170)
        self.box("li1", gx - 225, top, gx + L + 225, top + 170)
        self.top.shapes(self.layout.layer(*LAYERS["li1.label"])).insert(kdb.Text(net, kdb.Trans(gx + 75, top + 85)))

    def ring(self, gap=None, right=None, width=200):
        """Four segments of tap and met1 around the row; gap leaves 5 nm open on that layer."""
        x1, y1, x2, y2 = -800, -800, (right or self.right + 800), W + 1200
        segments = {"bottom": (x1, y1, x2, y1 + width), "top": (x1, y2 - width, x2, y2),
                    "left": (x1, y1, x1 + width, y2), "right": (x2 - width, y1, x2, y2)}
        for name, box in segments.items():
            self.guard.append({"segment": name, "net": "vss", "layers": ["tap", "met1"], "box": list(box)})
            for layer in ("tap", "met1"):
                if name == "right" and layer == gap:
                    self.box(layer, box[0], box[1], box[2], y2 - width - 5)
                else:
                    self.box(layer, *box)

    def write(self, folder, units=None, **changes):
        gds, record = folder / "probe.gds", folder / "probe.json"
        self.layout.write(str(gds))
        array = {"name": "n", "model": "sky130_fd_pr__nfet_01v8_lvt", "supply": "vss", "rows": 1,
                 "units": self.units if units is None else units, "dummies": self.dummies}
        if self.guard:
            array["guard"] = self.guard
        else:
            array["unguarded"] = ALONE
        data = {"format": check.FORMAT, "cell": CELL, "generator": "tests/test_check.py", "arrays": [array]}
        data.update(changes)
        record.write_text(json.dumps(data))
        return str(gds), str(record)


def run(capsys, paths):
    code = main(list(paths))
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def line(lines, name):
    found = [text for text in lines if text.split(": ", 2)[1].endswith(name)]
    assert len(found) == 1, lines
    return found[0]


def drawn(tmp_path, order, **options):
    sketch = Sketch()
    ring = options.pop("ring", False)
    sketch.row(order, **options)
    if ring:
        sketch.ring()
    return sketch.write(tmp_path)


# CENTROID COINCIDENCE
def test_abba_passes_and_aabb_fails(tmp_path, capsys):
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBA"))
    assert code == 0
    assert line(lines, "centroid coincidence") == ("probe n: PASS centroid coincidence: least largest offset 0.00 nm "
                                                   "over 4 slots in 1 row(s); offsets A 0.00 nm, B 0.00 nm")
    code, lines, _ = run(capsys, drawn(tmp_path, "AABB"))
    assert code == 1
    # A's centroid is half a pitch right of the first slot and the common centre 1.5 pitches: one pitch apart
    assert line(lines, "centroid coincidence") == (
        "probe n: FAIL centroid coincidence: group A 430.00 nm from the common centre (and B 430.00 nm), "
        "where the slots allow a largest offset of 0.00 nm, e.g. row 0: A B B A")


def test_unit_moved_by_one_grid_step_fails(tmp_path, capsys):
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBAABBA"))
    assert code == 0 and "PASS centroid coincidence" in line(lines, "centroid coincidence")
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBAABBA", moved=(3, 5)))
    assert code == 1
    assert line(lines, "centroid coincidence").startswith(
        "probe n: FAIL centroid coincidence: row 0: the pitch inside an island is 430 nm, but unit 2 (B) to "
        "unit 3 (A) is 435 nm, unit 3 (A) to unit 4 (A) is 425 nm")


def test_tap_columns_keep_their_own_pitch(tmp_path, capsys):
    # L + SIDE + BREAK + 410 + BREAK + SIDE = 1660 nm from gate to gate across a tap column
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBAABBA", taps={2: 410, 6: 410}))
    assert code == 0
    assert line(lines, "centroid coincidence") == ("probe n: PASS centroid coincidence: least largest offset 0.00 nm "
                                                   "over 8 slots in 1 row(s); offsets A 0.00 nm, B 0.00 nm")
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBAABBA", taps={2: 410, 6: 415}))
    assert code == 1
    assert line(lines, "centroid coincidence").startswith(
        "probe n: FAIL centroid coincidence: row 0: the pitch across a tap column is 1660 nm, but unit 5 (B) to "
        "unit 6 (B) is 1665 nm")
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBAABBA", taps={2: 415, 6: 410}))
    assert code == 1
    assert line(lines, "centroid coincidence").startswith(
        "probe n: FAIL centroid coincidence: row 0: the pitch across a tap column is 1665 nm, but unit 5 (B) to "
        "unit 6 (B) is 1660 nm")


def test_group_with_two_finger_widths_is_an_error(tmp_path, capsys):
    code, lines, err = run(capsys, drawn(tmp_path, "ABBA", wide=0))
    assert code == 2 and lines == []
    assert "array 'n': the units of group 'A' have gates of 2 areas" in err
    assert "the least-offset search takes one weight per group" in err


def test_double_width_finger_on_the_centre_is_one_pitch_from_the_least(tmp_path, capsys):
    # Slots 0, p, 2p; P0 weighs 2 and P1, P2 weigh 1. Each group holds one slot, so its centroid is that slot.
    # P0 in the middle: C = (2p + 0 + 2p) / 4 = p, offsets P0 0, P1 p, P2 p, the largest p.
    # P0 at an end, say 0: C = (0 + p + 2p) / 4 = 3p/4, and the single finger at 2p is 5p/4 away, more than p.
    # The least largest offset is one finger pitch, p = 430 nm, and the centred plan reaches it.
    code, lines, _ = run(capsys, drawn(tmp_path, ["P1", "P0", "P2"], wide=1))
    assert code == 0
    assert line(lines, "centroid coincidence") == (
        "probe n: PASS centroid coincidence: least largest offset 430.00 nm over 3 slots in 1 row(s); "
        "offsets P0 0.00 nm, P1 430.00 nm, P2 430.00 nm")
    area = L * W
    assert least_offset([(0, 0), (PITCH, 0), (2 * PITCH, 0)], {"P0": (1, 2 * area), "P1": (1, area),
                                                             "P2": (1, area)}) == PITCH ** 2


@pytest.mark.parametrize("order, worst", [("AAB", "B 430.00 nm from the common centre (and A 215.00 nm)"),
                                          ("BBA", "A 430.00 nm from the common centre (and B 215.00 nm)")])
def test_groups_in_either_record_order_give_one_result(tmp_path, capsys, order, worst):
    sketch = Sketch()
    sketch.row(order)
    found = []
    for units in (sketch.units, sketch.units[::-1]):
        found.append(run(capsys, sketch.write(tmp_path, units=units)))
    assert found[0] == found[1]
    code, lines, _ = found[0]
    assert code == 1
    assert f"FAIL centroid coincidence: group {worst}" in line(lines, "centroid coincidence")


def test_unclaimed_gate_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.row("ABBA")
    sketch.ring()
    del sketch.dummies[1]  # drawn, but no longer in the record
    code, lines, _ = run(capsys, sketch.write(tmp_path))
    assert code == 1
    assert line(lines, "centroid coincidence") == "probe n: FAIL centroid coincidence: unclaimed gate at (2505, 210)"


# DUMMY PRESENCE
@pytest.mark.parametrize("options, reason", [
    ({"ties": (None, "vss")}, "no dummy left of row 0: no gate left of unit 0 (A) at (355, 210)"),
    ({"ties": ("vss", None)}, "no dummy right of row 0: no gate right of unit 3 (A) at (2075, 210)"),
    ({"ties": ("out", "vss")}, "dummy on 'out', not the supply 'vss': left dummy of row 0 at (355, 210)"),
    ({"unlinked": "right"}, "dummy terminals on different nets: right dummy of row 0 at (2505, 210): gate on 'vss', "
                            "left diffusion on 'vss', right diffusion on an unlabelled net ($7)"),
])
def test_dummy_presence_fails_with_its_reason(tmp_path, capsys, options, reason):
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBA", **options))
    assert code == 1
    assert line(lines, "dummy presence").startswith(f"probe n: FAIL dummy presence: {reason}")


def test_tied_dummies_pass(tmp_path, capsys):
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBA"))
    assert line(lines, "dummy presence") == ("probe n: PASS dummy presence: 2 row ends, each with a dummy whose gate "
                                             "and diffusions are on 'vss'")


# GUARD-RING CLOSURE
@pytest.mark.parametrize("gap", ["tap", "met1"])
def test_ring_with_a_5_nm_gap_fails(tmp_path, capsys, gap):
    sketch = Sketch()
    sketch.row("ABBA")
    sketch.ring(gap=gap)
    code, lines, _ = run(capsys, sketch.write(tmp_path))
    assert code == 1
    text = line(lines, "guard-ring closure")
    assert text.startswith(f"probe n: FAIL guard-ring closure: {gap}: gap: the {gap} ring ")
    assert text.endswith("has no hole") and text.count("gap") == 1  # the other layer closes


def test_closed_ring_passes_and_a_stated_no_ring_is_not_applicable(tmp_path, capsys):
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBA", ring=True))
    assert code == 0
    assert line(lines, "guard-ring closure") == (
        "probe n: PASS guard-ring closure: tap one ring, hole 4060 x 2020 nm; met1 one ring, hole 4060 x 2020 nm; "
        "6 gates inside")
    code, lines, _ = run(capsys, drawn(tmp_path, "ABBA"))
    assert code == 0
    assert line(lines, "guard-ring closure") == ("probe n: NOT APPLICABLE guard-ring closure: "
                                                 f"no ring, as the record says: {ALONE}")


def test_gate_outside_the_hole_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.row("ABBA")
    sketch.ring(right=2400)  # the right segment passes between the last unit and the right dummy
    code, lines, _ = run(capsys, sketch.write(tmp_path))
    assert code == 1
    assert line(lines, "guard-ring closure") == (
        "probe n: FAIL guard-ring closure: tap: gate outside the hole (-600,-600;2200,1420): (2505, 210); "
        "met1: gate outside the hole (-600,-600;2200,1420): (2505, 210)")


# THE RECORD'S RING: segments, or the reason for none, never an empty or missing guard list
MISSING = object()
NO_RING = "list the segments of the ring around it, or give 'unguarded' with the reason it has none"


@pytest.mark.parametrize("guard, unguarded, reason", [
    ([], MISSING, f"array 'p': the guard list is empty: {NO_RING}"),
    (MISSING, MISSING, f"array 'p' lacks the key 'guard': {NO_RING}"),
    ("none", MISSING, "array 'p': 'guard' is \"none\", not a list"),
    (None, MISSING, "array 'p': 'guard' is null, not a list"),
    ([42], MISSING, "array 'p' guard[0] is 42, not an object"),
    ([{"segment": "bottom", "layers": ["tap"], "box": [0, 0, 10, 10]}], MISSING,
     "array 'p' guard[0] lacks the key 'net'"),
    (MISSING, "", "array 'p': 'unguarded' gives no reason"),
    (MISSING, " ", "array 'p': 'unguarded' gives no reason"),
    (MISSING, ["none"], "array 'p': 'unguarded' is [\"none\"], not a string"),
    ("copy", ALONE, "array 'p' gives both a guard list and 'unguarded'"),
    ([], ALONE, "array 'p' gives both a guard list and 'unguarded'"),
], ids=["empty", "missing", "string", "null", "number", "garbled segment", "empty reason", "blank reason",
        "reason not a string", "ring and reason", "empty list and reason"])
def test_record_without_its_ring_is_an_error_that_names_the_record_and_array(tmp_path, capsys, guard, unguarded,
                                                                             reason):
    sketch = Sketch()
    sketch.row("ABBA")
    sketch.ring()
    gds, record = sketch.write(tmp_path)
    data = json.loads(pathlib.Path(record).read_text())
    second = dict(data["arrays"][0], name="p")  # the first array keeps its ring, so the message must name the second
    for key, value in (("guard", guard), ("unguarded", unguarded)):
        second.pop(key, None)
        if value is not MISSING:
            second[key] = data["arrays"][0]["guard"] if value == "copy" else value
    data["arrays"].append(second)
    pathlib.Path(record).write_text(json.dumps(data))
    code, lines, err = run(capsys, (gds, record))
    assert code == 2 and lines == []
    assert err.startswith(f"error: {tmp_path}/probe.json: {reason}")


def test_empty_guard_list_of_a_one_array_record_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.row("ABBA")
    sketch.ring()
    gds, record = sketch.write(tmp_path)
    data = json.loads(pathlib.Path(record).read_text())
    data["arrays"][0]["guard"] = []  # the ring is still drawn, and its segments are dropped from the record
    pathlib.Path(record).write_text(json.dumps(data))
    code, lines, err = run(capsys, (gds, record))
    assert code == 2 and lines == []
    assert err == f"error: {tmp_path}/probe.json: array 'n': the guard list is empty: {NO_RING}\n"


def test_an_entry_without_a_ring_needs_its_reason_for_the_checker():
    array = CentroidArray("p", "sky130_fd_pr__pfet_01v8_lvt", 0.5, [Group("a", 2, 420, "g", "vdd", "y")], "vdd")
    geometries = array.plan_rows()
    record = PlacementRecord("probe", "tests/test_check.py")
    record.add(array.entry(geometries, unguarded=ALONE))
    assert check.checked_record(json.loads(record.text()))["arrays"][0]["unguarded"] == ALONE
    record = PlacementRecord("probe", "tests/test_check.py")
    record.add(array.entry(geometries))
    with pytest.raises(check.CheckError, match=f"array 'p': the guard list is empty: {NO_RING}"):
        check.checked_record(json.loads(record.text()))
    for unguarded in ("", " ", 1):
        with pytest.raises(ValueError, match="unguarded"):
            array.entry(geometries, unguarded=unguarded)


# ERRORS: exit 2 with the reason, never a pass
@pytest.mark.parametrize("spoil, reason", [
    (lambda gds, record: record.write_text("{\"format\": "), "probe.json: not JSON: "),
    (lambda gds, record: record.unlink(), "probe.json: no such file"),
    (lambda gds, record: record.write_text(record.read_text().replace('"cell": "probe"', '"cell": "other"')),
     "probe.gds: holds no cell 'other', which the record names"),
    (lambda gds, record: record.write_text(record.read_text().replace('"met1"', '"li1"')),
     "probe.json: array 'n' guard[0]: unknown layer \"li1\" in guard segment 'bottom' (known: tap, met1)"),
    (lambda gds, record: record.write_text(record.read_text().replace('record 1', 'record 2')),
     "probe.json: unknown format \"mantle placement record 2\""),
    (lambda gds, record: record.write_text(record.read_text().replace('"supply"', '"net"')),
     "probe.json: arrays[0] lacks the key 'supply'"),
])
def test_bad_input_is_an_error(tmp_path, capsys, spoil, reason):
    sketch = Sketch()
    sketch.row("ABBA")
    sketch.ring()
    gds, record = sketch.write(tmp_path)
    spoil(tmp_path / "probe.gds", tmp_path / "probe.json")
    code, lines, err = run(capsys, (gds, record))
    assert code == 2 and lines == []
    assert err.startswith(f"error: {tmp_path}/{reason}")


@pytest.mark.parametrize("change, reason", [
    (lambda units: units[0].update(box=[0, -500, 100, -400]), "unit 0 (A) of array 'n': its box (0,-500;100,-400) "
                                                              "claims no gate"),
    (lambda units: units[1].update(box=[800, 0, 1300, 420]), "the gate at (785, 210) is claimed by two recorded "
                                                             "boxes"),
])
def test_record_that_disagrees_with_the_gates_is_an_error(tmp_path, capsys, change, reason):
    sketch = Sketch()
    sketch.row("ABBA")
    change(sketch.units)
    code, lines, err = run(capsys, sketch.write(tmp_path))
    assert code == 2 and lines == []
    assert err.startswith(f"error: {tmp_path}/probe.gds: {reason}")


def test_search_past_its_count_is_an_error(tmp_path):
    with pytest.raises(check.CheckError, match="passed 1 nodes without an answer"):
        check.check(*drawn(tmp_path, "AAB"), limit=1)


# LEAST OFFSET
def row(n, pitch=PITCH, y=0):
    return [(k * pitch, y) for k in range(n)]


def test_least_offset_by_hand():
    # 1:1: each group on one of two slots, half a pitch from the centre between them
    assert least_offset(row(2), {"A": (1, 1), "B": (1, 1)}) == Fraction(PITCH, 2) ** 2
    # 3:1: B on a slot, and no slot of 0, p, 2p, 3p is nearer than half a pitch to the centre 3p/2
    assert least_offset(row(4), {"A": (3, 1), "B": (1, 1)}) == Fraction(PITCH, 2) ** 2
    # 2:2 on two rows point-mirrored about the centre: both centroids on it
    assert least_offset(row(2) + row(2, y=3000), {"A": (2, 1), "B": (2, 1)}) == 0


def test_least_offset_of_32_slots_is_found_in_few_nodes():
    for slots in (row(32), row(16) + row(16, y=3000)):
        search = Search(slots, {"A": (16, 1), "B": (8, 1), "C": (8, 1)})
        start = max(check.offsets([(g, p, 1) for g, p in zip("A" * 16 + "B" * 8 + "C" * 8, slots)])[1].values())
        assert search.run(start) == 0 and search.nodes < 1000
        assert search.run(0) == 0 and search.nodes == 1  # a measured 0 needs no search


def test_least_offset_just_past_its_count_is_an_error():
    slots, groups = row(12), {"A": (6, 1), "B": (3, 1), "C": (3, 1)}
    search = Search(slots, groups)
    least = search.run()
    assert least_offset(slots, groups, limit=search.nodes) == least
    with pytest.raises(SearchLimit, match=f"passed {search.nodes - 1} nodes"):
        least_offset(slots, groups, limit=search.nodes - 1)


# LEAST OFFSET AGAINST EVERY ASSIGNMENT
def every_assignment(slots, groups):
    """The least largest squared offset over every distinct assignment, by enumeration."""
    pool = [name for name, (count, _) in groups.items() for _ in range(count)]
    best = None
    for order in set(itertools.permutations(pool)):
        placed = [(name, slot, groups[name][1]) for name, slot in zip(order, slots)]
        worst = max(check.offsets(placed)[1].values())
        best = worst if best is None else min(best, worst)
    return best


def small_cases():
    """Fixed small cases: uneven rows, breaks, one and two rows, equal and unequal weights."""
    draw = random.Random(1)
    cases = []
    for _ in range(60):
        size = draw.randint(2, 7)
        rows = draw.choice((1, 1, 2)) if size % 2 == 0 else 1
        per_row = size // rows
        xs = [0]
        for _ in range(per_row - 1):
            xs.append(xs[-1] + draw.choice((PITCH, PITCH, PITCH + 550)))
        slots = [(x, r * 4000) for r in range(rows) for x in xs]
        counts, left = [], size
        while left:
            counts.append(draw.randint(1, left))
            left -= counts[-1]
        weights = [draw.choice((1000, 1000, 2000, 3360)) for _ in counts]
        cases.append((slots, {"ABCDEFG"[g]: (c, w) for g, (c, w) in enumerate(zip(counts, weights))}))
    return cases


@pytest.mark.parametrize("slots, groups", small_cases())
def test_least_offset_equals_enumeration(slots, groups):
    # with and without the bound of one assignment, as the checker starts from the measured one
    least = every_assignment(slots, groups)
    pool = [name for name, (count, _) in groups.items() for _ in range(count)]
    start = max(check.offsets([(name, slot, groups[name][1]) for name, slot in zip(pool, slots)])[1].values())
    assert least_offset(slots, groups) == least_offset(slots, groups, bound=start) == least
