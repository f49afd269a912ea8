import pytest

from mantle.devices import Mosfet, RowGeometry
from mantle.latchup import RING_CONTACT, TAP_REACH, missed, reach_error
from mantle.layout import Box
from mantle.matched import CentroidArray
from mantle.placer import Group
from mantle.tech import RuleError

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def bare(*islands):
    """A row of bare islands, its extent their own, with no tap column."""
    geometry = RowGeometry(NFET, 1000, 500, "vss", [])
    geometry.islands = list(islands)
    geometry.diff = geometry.extent = islands[0]
    for island in islands[1:]:
        geometry.diff = geometry.extent = geometry.extent.union(island)
    return geometry


# REACH OF THE RING, ONE GRID STEP EITHER SIDE OF EACH LIMIT
def test_side_reach_edge():
    edge = 2 * TAP_REACH - 2 * RING_CONTACT
    assert missed(bare(Box(0, 0, edge, 1000)), ()) is None
    assert missed(bare(Box(0, 0, edge + 5, 1000)), ()) == TAP_REACH - RING_CONTACT + 1


@pytest.mark.parametrize("sides, edge", [(("bottom", "top"), 2 * TAP_REACH - 2 * RING_CONTACT),
                                         (("bottom",), TAP_REACH - RING_CONTACT),
                                         (("top",), TAP_REACH - RING_CONTACT)])
def test_reach_across_the_row_counts_only_the_sides_of_its_ring(sides, edge):
    long = 100000  # out of reach from the ring's ends
    assert missed(bare(Box(0, 0, long, edge)), sides) is None
    assert missed(bare(Box(0, 0, long, edge + 5)), sides) == TAP_REACH - RING_CONTACT + 1


def test_leftmost_diffusion_out_of_reach_whatever_the_island_order():
    near, far = Box(20000, 0, 21000, 1000), Box(30000, 0, 31000, 1000)
    ends = Box(0, 0, 100, 1000), Box(60000, 0, 60100, 1000)
    assert missed(bare(*ends, near, far), ()) == 20000
    assert missed(bare(*ends, far, near), ()) == 20000


# THE WIDEST FINGER THAT A REFUSAL NAMES
@pytest.mark.parametrize("sides, limit", [(("bottom", "top"), "the widest finger is 28.79 um"),
                                          (("bottom",), "the widest finger is 14.395 um"),
                                          (("top",), "the widest finger is 14.395 um"),
                                          ((), "no finger is narrow enough")])
def test_refusal_names_the_widest_finger_that_its_ring_reaches(sides, limit):
    message = reach_error("pfet", bare(Box(0, 0, 100000, 1000)), sides, 14396, "why")
    assert "LU.3" in message and message.endswith(limit)


# TAP COLUMNS CHOSEN FOR REAL ROWS
# The edges below were also drawn in their guard rings (mantle.single.place_device) without tap columns and
# checked with Magic's full deck: 27.47 um and L 4.47 um clean, 27.48 um and L 4.475 um failing LU.2 or LU.3.
@pytest.mark.parametrize("model", [NFET, PFET])
def test_vertical_reach_edge(model):
    assert Mosfet(model, 27.47, 3.38, nf=10).row.taps == frozenset()
    row = Mosfet(model, 27.48, 3.38, nf=10).row
    assert row.taps and missed(row.plan(), row.ring_sides) is None


def test_horizontal_reach_edge():
    assert Mosfet(NFET, 34, 4.47, nf=4).row.taps == frozenset()
    assert Mosfet(NFET, 34, 4.475, nf=4).row.taps == frozenset({2, 4})


def test_matched_row_keeps_its_centroids_across_tap_columns():
    groups = [Group("a", 8, 31580, "g", "vss", "d1"), Group("b", 8, 31580, "g", "x", "d2")]
    array = CentroidArray("bank", NFET, 3.38, groups, "vss", contacts={"g": "left"})
    (row,) = array.rows
    assert row.taps
    geometry = row.plan()
    centre = (geometry.gates[0].cx + geometry.gates[-1].cx) / 2
    for name in ("a", "b"):
        xs = [gate.cx for finger, gate in zip(row.fingers, geometry.gates) if finger.group == name]
        assert sum(xs) / len(xs) == centre


def test_row_that_is_no_mirror_image_is_refused_with_the_widest_finger():
    groups = [Group("a", 6, 31580, "g", "vss", "d1"), Group("b", 3, 31580, "g", "vss", "d2"),
              Group("c", 3, 31580, "g", "vss", "d3")]
    with pytest.raises(RuleError, match=r"LU\.2 .*not a mirror image.*the widest finger is 27\.47 um"):
        CentroidArray("bank", NFET, 3.38, groups, "vss", contacts={"g": "left"})
    groups = [Group("a", 6, 27470, "g", "vss", "d1"), Group("b", 3, 27470, "g", "vss", "d2"),
              Group("c", 3, 27470, "g", "vss", "d3")]
    assert CentroidArray("bank", NFET, 3.38, groups, "vss", contacts={"g": "left"}).rows[0].taps == frozenset()


def test_row_whose_gate_pad_takes_the_only_place_is_refused():
    with pytest.raises(RuleError, match=r"LU\.3.*no tap column fits between its gate pads"):
        Mosfet(PFET, 34, 12, nf=2)
