import pytest

from mantle.layout import Box, Cell
from mantle.tech import RuleError
from mantle.wiring import encloses, strap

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
