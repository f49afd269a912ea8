import json

import pytest

from mantle.build import ROOT, load, record_text
from mantle.layout import Cell
from mantle.matched import FORMAT, CentroidArray, CurrentMirror, MatchedPair, PlacementRecord
from mantle.placer import Group, PlacementError

NFET = "sky130_fd_pr__nfet_01v8_lvt"
CELLS = ("matched_pair_test", "mirror_test", "centroid_test")


def entry_of(name):
    module = load(ROOT / "cells" / f"{name}.py")
    cell = module.build("st")
    (found,) = cell.arrays
    return found


@pytest.mark.parametrize("name, counts", [
    ("matched_pair_test", {"a": 4, "b": 4}),
    ("mirror_test", {"ref": 2, "d": 8}),
    ("centroid_test", {"a": 4, "b": 2, "c": 2}),
])
def test_test_cell_records_every_finger_once(name, counts):
    found = entry_of(name)
    groups = [unit["group"] for unit in found["units"]]
    assert {group: groups.count(group) for group in counts} == counts
    assert len(groups) == sum(counts.values())
    boxes = [tuple(unit["box"]) for unit in found["units"]] + [tuple(dummy["box"]) for dummy in found["dummies"]]
    assert len(set(boxes)) == len(boxes)


@pytest.mark.parametrize("name", CELLS)
def test_every_row_end_has_a_dummy_and_the_ring_four_segments(name):
    found = entry_of(name)
    assert sorted(dummy["end"] for dummy in found["dummies"]) == ["left", "right"]
    lefts = [dummy["box"][0] for dummy in found["dummies"] if dummy["end"] == "left"]
    xs = [unit["box"][0] for unit in found["units"]]
    assert max(lefts) < min(xs)
    assert sorted(segment["segment"] for segment in found["guard"]) == ["bottom", "left", "right", "top"]
    assert {segment["net"] for segment in found["guard"]} == {found["supply"]}


def test_fingers_that_share_a_diffusion_face_opposite_ways():
    found = entry_of("matched_pair_test")
    row = sorted(found["units"], key=lambda unit: unit["box"][0])
    assert {row[0]["orientation"], row[1]["orientation"]} == {"R0", "MY"}


def test_record_text_names_its_format_cell_and_generator():
    module = load(ROOT / "cells" / "centroid_test.py")
    text = json.loads(record_text(module, module.build("st")))
    assert text["format"] == FORMAT
    assert text["cell"] == "centroid_test"
    assert text["generator"] == "cells/centroid_test.py"


def test_an_array_recorded_twice_is_refused():
    record = PlacementRecord("x", "cells/x.py")
    record.add({"name": "a"})
    with pytest.raises(ValueError, match="recorded twice"):
        record.add({"name": "a"})


def test_two_rows_stack_without_overlap_and_keep_the_centre():
    pair = MatchedPair("pair", NFET, 2, 0.5, 4, ("g1", "vss", "d1"), ("g2", "vss", "d2"), "vss", rows=2,
                       sides={"g1": "top", "g2": "bottom"})
    lower, upper = pair.plan_rows()
    assert lower.extent.y2 < upper.extent.y1
    found = pair.entry([lower, upper])
    assert found["rows"] == 2
    assert sorted(dummy["row"] for dummy in found["dummies"]) == [0, 0, 1, 1]


def test_an_entry_needs_every_row():
    pair = MatchedPair("pair", NFET, 2, 0.5, 4, ("g1", "vss", "d1"), ("g2", "vss", "d2"), "vss", rows=2)
    with pytest.raises(ValueError, match="2 rows, and 1 are given"):
        pair.entry([pair.rows[0].plan()])


@pytest.mark.parametrize("ratio", [0, True, 1.5])
def test_mirror_ratio_must_be_a_whole_number(ratio):
    with pytest.raises(PlacementError, match="whole number"):
        CurrentMirror("m", NFET, 2, 0.5, 2, "g", "vss", {"d": ratio})


def test_unequal_widths_draw_each_group_at_its_own_width():
    groups = [Group("a", 1, 6720, "g", "vdd", "y"), Group("b", 1, 3360, "g", "y", "out"),
              Group("c", 1, 3360, "g", "y", "vss")]
    array = CentroidArray("p", "sky130_fd_pr__pfet_01v8_lvt", 0.5, groups, "vdd")
    cell = Cell("widths")
    (geometry,) = array.draw(cell)
    found = array.entry([geometry])
    heights = {unit["group"]: unit["box"][3] - unit["box"][1] for unit in found["units"]}
    assert heights == {"a": 6720, "b": 3360, "c": 3360}
    assert len({unit["box"][1] + unit["box"][3] for unit in found["units"]}) == 1
