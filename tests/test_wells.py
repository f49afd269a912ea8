import klayout.db as kdb
import pytest

from mantle.layout import Box, Cell
from mantle.wells import GuardRing

from geometry import region


@pytest.mark.parametrize("kind", ["p", "n"])
def test_four_segments_close(kind):
    cell = Cell("probe")
    inner = Box(0, 0, 4000, 3000)
    ring = GuardRing(kind, "vss" if kind == "p" else "vdd").draw(cell, inner)
    assert sorted(ring.segments) == ["bottom", "left", "right", "top"]
    for layer in ("tap", "li1", "met1"):
        shapes = region(cell, layer)
        assert shapes.count() == 1, layer
        assert shapes.holes().count() == 1, layer
        assert shapes.holes().bbox() == kdb.Box(0, 0, 4000, 3000), layer

def test_n_ring_sits_in_an_nwell():
    cell = Cell("probe")
    ring = GuardRing("n", "vdd").draw(cell, Box(0, 0, 4000, 3000))
    well = region(cell, "nwell")
    assert well.bbox().left < ring.outer.x1 and well.bbox().right > ring.outer.x2


def test_ring_too_narrow_for_a_contact_is_refused():
    with pytest.raises(ValueError, match="licon"):
        GuardRing("p", "vss", width=400)


def test_unknown_ring_kind_is_refused():
    with pytest.raises(ValueError, match="neither"):
        GuardRing("q", "vss")
