import klayout.db as kdb
import pytest

from mantle.build import ROOT, load
from mantle.layout import Box, Cell
from mantle.tech import RuleError, rule
from mantle.wells import RING, STRIP, DeepNwellTub, GuardRing

from geometry import gates, region

HALO = RING + rule("difftap.11")  # ring inner edge to the edge of its hole
HOLE = Box(0, 0, 3000, 2000)


def ring(cell, net, hole):
    """A p+ ring drawn so that its nwell hole is the given box."""
    return GuardRing("p", net).draw(cell, hole.grown(-HALO))


def pair(cell, gap, rise=0):
    """Rings on a and b whose holes are gap apart in x, the second raised by rise."""
    second = HOLE.moved(HOLE.width + gap, rise)
    return [ring(cell, "a", HOLE), ring(cell, "b", second)]


def holes(cell):
    """Every hole of the drawn nwell as its own region, left to right."""
    found = [kdb.Region(hole) for hole in region(cell, "nwell").holes().each()]
    return sorted(found, key=lambda hole: hole.bbox().left)


def sides(outer, inner):
    """Left, bottom, right and top distance from inner to outer."""
    return (inner.left - outer.left, inner.bottom - outer.bottom,
            outer.right - inner.right, outer.top - inner.top)


# ENCLOSURE AND OVERLAP

def test_enclosure_at_the_rule_is_drawn():
    cell = Cell("probe")
    DeepNwellTub(enclosure=rule("nwell.5")).draw(cell, pair(cell, STRIP))
    measured = sides(region(cell, "nwell").bbox(), region(cell, "dnwell").bbox())
    assert measured == (rule("nwell.5"),) * 4


def test_enclosure_under_the_rule_is_refused():
    with pytest.raises(RuleError, match=r"nwell\.5"):
        DeepNwellTub(enclosure=rule("nwell.5") - 5)


def test_overlap_at_the_rule_is_drawn():
    cell = Cell("probe")
    DeepNwellTub(overlap=rule("nwell.6")).draw(cell, pair(cell, STRIP))
    inside = region(cell, "nwell").holes().bbox()
    assert sides(region(cell, "dnwell").bbox(), inside) == (rule("nwell.6"),) * 4


def test_overlap_under_the_rule_is_refused():
    with pytest.raises(RuleError, match=r"nwell\.6"):
        DeepNwellTub(overlap=rule("nwell.6") - 5)


# STRIP BETWEEN TUBS

def test_strip_at_its_minimum_is_drawn():
    cell = Cell("probe")
    DeepNwellTub(strip=STRIP).draw(cell, pair(cell, STRIP))
    left, right = (hole.bbox() for hole in holes(cell))
    assert right.left - left.right == STRIP

    between = region(cell, "nwell") & kdb.Region(kdb.Box(left.right, left.bottom, right.left, left.top))
    assert between.count() == 1
    assert between.bbox() == kdb.Box(left.right, left.bottom, right.left, left.top)


def test_strip_of_nwell_1_is_refused_for_magic():
    with pytest.raises(RuleError, match=r"Magic.*one body net"):
        DeepNwellTub(strip=rule("nwell.1"))


@pytest.mark.parametrize("reverse", [False, True])
def test_tubs_closer_than_the_strip_are_refused(reverse):
    cell = Cell("probe")
    rings = pair(cell, STRIP - 5)
    if reverse:
        rings.reverse()
    with pytest.raises(RuleError, match="strip") as refused:
        DeepNwellTub().draw(cell, rings)
    assert "'a'" in str(refused.value) and "'b'" in str(refused.value)


# Offsets of 600 nm in x and in y leave 849 nm between the corners, over the strip, but Magic's square grows
# close both 600 nm gaps, so the tubs are refused.
@pytest.mark.parametrize("reverse", [False, True])
def test_diagonal_tubs_closer_than_the_strip_on_both_axes_are_refused(reverse):
    cell = Cell("probe")
    rings = pair(cell, 600, HOLE.height + 600)
    if reverse:
        rings.reverse()
    with pytest.raises(RuleError, match="strip") as refused:
        DeepNwellTub().draw(cell, rings)
    assert "'a'" in str(refused.value) and "'b'" in str(refused.value)


def test_diagonal_tubs_a_strip_apart_on_one_axis_are_drawn():
    cell = Cell("probe")
    DeepNwellTub().draw(cell, pair(cell, STRIP, HOLE.height + 600))
    assert len(holes(cell)) == 2
    assert region(cell, "nwell").width_check(STRIP).is_empty()


# HOLES AND THEIR RINGS

def test_one_nwell_with_a_hole_around_each_ring():
    cell = Cell("probe")
    rings = [
        ring(cell, "a", HOLE),
        ring(cell, "b", HOLE.moved(HOLE.width + STRIP, 0)),
        ring(cell, "c", Box(0, 0, 4000, 3000).moved(0, HOLE.height + STRIP)),
    ]
    DeepNwellTub().draw(cell, rings)
    well = region(cell, "nwell")
    assert well.count() == 1
    assert well.holes().count() == len(rings)

    taps = region(cell, "tap")
    nets = {kdb.Box(*found.outer.as_list()): found.net for found in rings}
    held = []
    for hole in holes(cell):
        inside = [polygon.bbox() for polygon in taps.inside(hole).each()]
        assert len(inside) == 1
        held.append(nets.get(inside[0]))
    assert sorted(held) == ["a", "b", "c"]


# N+ TAP RING

def test_tap_sits_in_the_nwell_within_the_dnwell():
    cell = Cell("probe")
    DeepNwellTub().draw(cell, pair(cell, STRIP))
    tap = region(cell, "tap") & region(cell, "nsdm")
    well, deep = region(cell, "nwell"), region(cell, "dnwell")
    assert tap.count() == 1 and tap.holes().count() == 1
    assert (tap - well.sized(-rule("difftap.10"))).is_empty()

    outside = kdb.Region(well.bbox().enlarged(1000, 1000)) - deep
    assert tap.interacting(outside).is_empty()


# REFUSED INPUTS

def test_no_rings_is_refused():
    with pytest.raises(ValueError, match="at least one"):
        DeepNwellTub().draw(Cell("probe"), [])


def test_n_ring_is_refused():
    cell = Cell("probe")
    rings = [GuardRing("n", "a").draw(cell, HOLE.grown(-HALO))]
    with pytest.raises(RuleError, match=r"n\+"):
        DeepNwellTub().draw(cell, rings)


def test_shared_body_net_is_refused():
    cell = Cell("probe")
    rings = [ring(cell, "a", HOLE), ring(cell, "a", HOLE.moved(HOLE.width + STRIP, 0))]
    with pytest.raises(ValueError, match="'a' is named twice"):
        DeepNwellTub().draw(cell, rings)


def test_body_on_the_supply_is_refused():
    cell = Cell("probe")
    with pytest.raises(ValueError, match="'vdd' is the supply"):
        DeepNwellTub("vdd").draw(cell, [ring(cell, "vdd", HOLE)])


def test_off_grid_enclosure_is_refused():
    with pytest.raises(RuleError, match="grid"):
        DeepNwellTub(enclosure=rule("nwell.5") + 2)


# TUB PAIR CELL

@pytest.fixture(scope="module")
def tub_pair():
    return load(ROOT / "cells" / "tub_pair_test.py").draw()


def test_tub_pair_has_one_dnwell_and_two_holes(tub_pair):
    assert region(tub_pair, "dnwell").count() == 1
    assert region(tub_pair, "nwell").count() == 1
    assert len(holes(tub_pair)) == 2


def test_tub_pair_holds_one_device_per_hole(tub_pair):
    channels = gates(tub_pair)
    for hole in holes(tub_pair):
        inside = channels.inside(hole)
        assert inside.count() == 4  # 2 fingers and a dummy at each end
        assert {channel.bbox().height() for channel in inside.each()} == {1000}
    assert channels.count() == 8


def test_tub_pair_ports(tub_pair):
    assert set(tub_pair.ports) == {"d1", "g1", "d2", "g2", "vdd", "vss"}
