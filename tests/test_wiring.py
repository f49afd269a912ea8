import pytest

from mantle.layout import Box, Cell
from mantle.tech import RuleError
from mantle.devices import Mosfet
from mantle.wiring import STRAP_PITCH, encloses, levels, reach, strap

HOLE = Box(0, 0, 150, 150)


def test_via_enclosure_at_the_rules_passes():
    assert encloses(Box(-55, -85, 205, 235), HOLE)
    assert encloses(Box(-85, -55, 235, 205), HOLE)


def test_via_enclosure_one_step_short_fails():
    assert not encloses(Box(-50, -85, 205, 235), HOLE)  # via.4a on the left
    assert not encloses(Box(-55, -80, 205, 230), HOLE)  # via.5a on neither pair
    assert not encloses(Box(-80, -55, 230, 205), HOLE)


def test_strap_that_misses_its_metal_is_refused():
    cell = Cell("probe")
    with pytest.raises(ValueError, match="misses"):
        strap(cell, 1000, 0, 2000, [Box(500, 0, 760, 500)])


def test_strap_grows_over_a_via_at_its_end():
    cell = Cell("probe")
    box = strap(cell, 250, 0, 300, [Box(200, 0, 460, 500)])
    assert box.x2 == 200 + 55 + 150 + 85


def test_off_grid_shape_is_refused():
    with pytest.raises(RuleError, match="grid"):
        Cell("probe").box("met1", Box(0, 0, 142, 140))


# STRAPS THAT LEAVE A NARROW ROW
def test_stripe_lengthened_onto_a_gate_pad_is_refused():
    device = Mosfet("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.5, nf=2, source="vss")
    row = device.plan()
    at = levels(row, ("vss", "d"), below=0)  # both over the row, where the gate pad sits between the stripes
    with pytest.raises(RuleError, match="m1.2.*gate pad of 'g'"):
        reach(row, "d", at["d"])


def test_straps_beyond_a_narrow_row_split_below_and_above():
    row = Mosfet("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.5).plan()
    at = levels(row, ("a", "b", "c", "d"), below=2)
    assert at["a"] < at["b"] < row.diff.y1 < row.diff.y2 < at["c"] < at["d"]
    assert at["b"] - at["a"] == STRAP_PITCH and at["d"] - at["c"] == STRAP_PITCH


def test_boxes_overlap_only_where_they_share_area():
    a = Box(0, 0, 100, 100)
    for other, expected in ((Box(99, 99, 200, 200), True), (Box(100, 0, 200, 100), False),
                            (Box(0, 100, 100, 200), False), (Box(101, 0, 200, 100), False),
                            (Box(20, 20, 30, 30), True)):
        assert a.overlaps(other) is expected and other.overlaps(a) is expected
