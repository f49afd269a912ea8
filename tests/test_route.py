import klayout.db as kdb
import pytest

from mantle.layout import Box, Cell
from mantle.route import Router, RouteError, TrackGrid
from mantle.tech import GRID, METALS, min_area, pad, rule, spacing, track_pitch, width

AREA = Box(0, 0, 20000, 20000)


def router(keepout=()):
    return Router(Cell("route_case"), TrackGrid(AREA, (1000, 1000)), keepout)


def test_pitches_come_from_the_via_pads():
    assert track_pitch("met1") == 340
    assert track_pitch("met2") == 460
    assert track_pitch("met1") == pad("via", "met1")[0] // 2 + rule("m1.2") + rule("m1.1") // 2
    assert track_pitch("met2") == pad("via", "met2")[1] + rule("m2.2")


def test_tracks_fall_on_the_origin_and_stay_inside():
    grid = TrackGrid(AREA, (1000, 1000))
    assert grid.position("met1", 0) == 1000 - 2 * 340
    assert grid.index("met1", 1000) == 2
    assert grid.position("met2", grid.index("met2", 1000 + 3 * 460)) == 1000 + 3 * 460
    last = grid.position("met1", grid.count("met1") - 1)
    assert last + width("met1") // 2 <= AREA.y2 < last + 340 + width("met1") // 2


def test_off_track_coordinate_is_an_error():
    with pytest.raises(RouteError, match="off every met1 track"):
        TrackGrid(AREA, (1000, 1000)).index("met1", 1005)


# OWNERSHIP
@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_two_nets_on_one_segment_are_refused_naming_both(first, second):
    found = router()
    found.wire(first, "met1", 5, 2000, 6000)
    with pytest.raises(RouteError) as error:
        found.wire(second, "met1", 5, 4000, 9000)
    assert first in str(error.value) and second in str(error.value)
    assert len(found.drawn) == 1


def test_the_same_net_may_overlap_itself():
    found = router()
    found.wire("a", "met1", 5, 2000, 6000)
    found.wire("a", "met1", 5, 4000, 9000)
    assert len(found.drawn) == 2


def test_neighbour_tracks_hold_two_nets():
    found = router()
    found.wire("a", "met1", 5, 2000, 6000)
    found.wire("b", "met1", 6, 2000, 6000)
    found.wire("c", "met2", 5, 2000, 6000)
    found.wire("d", "met2", 6, 2000, 6000)


@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_spacing_to_a_neighbour_at_the_rule_and_one_step_closer(layer):
    found = router()
    wire = found.wire("a", layer, 5, 2000, 6000)
    gap = spacing(layer)
    if layer == "met1":
        at = Box(wire.x1, wire.y2 + gap, wire.x2, wire.y2 + gap + 300)
    else:
        at = Box(wire.x2 + gap, wire.y1, wire.x2 + gap + 300, wire.y2)
    found.strap("b", layer, at)
    closer = router()
    closer.wire("a", layer, 5, 2000, 6000)
    nearer = Box(at.x1, at.y1 - GRID, at.x2, at.y2) if layer == "met1" else Box(at.x1 - GRID, at.y1, at.x2, at.y2)
    with pytest.raises(RouteError, match=r"b: .* within 140 nm of a shape owned by a"):
        closer.strap("b", layer, nearer)


def test_spacing_is_checked_in_both_orders():
    found = router()
    found.strap("b", "met1", Box(2000, 1000 + 70 + 135, 6000, 1600))
    with pytest.raises(RouteError, match=r"a: .* within 140 nm of a shape owned by b"):
        found.wire("a", "met1", 2, 2000, 6000)


def test_diagonal_spacing_is_euclidean():
    found = router()
    wire = found.wire("a", "met1", 5, 2000, 6000)
    found.strap("b", "met1", Box(wire.x2 + 100, wire.y2 + 100, wire.x2 + 600, wire.y2 + 600))  # 141 nm apart
    with pytest.raises(RouteError, match="within 140 nm"):
        found.strap("c", "met1", Box(wire.x2 + 95, wire.y2 + 95, wire.x2 + 600, wire.y2 + 600))


def test_a_met1_via_blocks_the_neighbour_track_over_its_pad():
    found = router()
    x = found.grid.position("met2", 4)
    found.via("a", "met1", "met2", x, found.grid.position("met1", 5))
    found.wire("b", "met1", 6, x + 1000, x + 3000)
    with pytest.raises(RouteError, match="b: .* a"):
        found.via("b", "met1", "met2", x, found.grid.position("met1", 6))


def test_met2_vias_side_by_side_fit():
    found = router()
    y = found.grid.position("met1", 5)
    found.via("a", "met1", "met2", found.grid.position("met2", 4), y)
    found.via("b", "met2", "met3", found.grid.position("met2", 5), found.grid.position("met3", 3))


# ERRORS
def test_via_at_the_edge_of_the_grid():
    found = router()
    x = found.grid.position("met2", 0)
    y = found.grid.position("met1", 0)
    with pytest.raises(RouteError, match="leaves the grid"):
        found.via("a", "met1", "met2", x, y)
    assert not found.drawn


def test_track_beyond_the_grid():
    found = router()
    with pytest.raises(RouteError, match="no track 999"):
        found.wire("a", "met1", 999, 2000, 3000)
    with pytest.raises(RouteError, match="no track -1"):
        found.wire("a", "met2", -1, 2000, 3000)


def test_via_off_the_tracks():
    found = router()
    with pytest.raises(RouteError, match="off every met2 track"):
        found.via("a", "met1", "met2", found.grid.position("met2", 3) + 5, found.grid.position("met1", 3))


def test_route_to_a_port_off_every_track():
    found = router()
    y = found.grid.position("met1", 5)
    between = Box(3000, y + 100, 5000, y + 240)  # along the tracks and between two of them
    column = Box(8000, y + 1000, 8260, y + 3000)
    with pytest.raises(RouteError, match="pin at .* lies off met1 track 5"):
        found.join("a", "met1", 5, [("met1", between), ("met1", column)])


def test_unknown_layer():
    found = router()
    with pytest.raises(RouteError, match="unknown layer 'met9'"):
        found.strap("a", "met9", Box(2000, 2000, 3000, 3000))
    with pytest.raises(RouteError, match="not a track layer"):
        TrackGrid(AREA, layers=("met4",))


@pytest.mark.parametrize("pins", [[], [("met1", Box(2000, 2000, 2260, 4000))]])
def test_route_needs_two_pins(pins):
    with pytest.raises(RouteError, match=f"needs two pins or more, and has {len(pins)}"):
        router().join("a", "met1", 5, pins)


def test_keepout_refuses_every_track_over_it():
    found = router([(Box(5000, 0, 7000, 20000), None, "MIM keep-out")])
    with pytest.raises(RouteError, match="enters the MIM keep-out"):
        found.wire("a", "met1", 5, 2000, 6000)
    found.wire("a", "met1", 5, 2000, 5000 - 70)


def test_keepout_of_one_layer():
    found = router([(Box(5000, 0, 7000, 20000), ["met2"], "capm.11 keep-out")])
    found.wire("a", "met1", 5, 2000, 9000)
    with pytest.raises(RouteError, match="capm.11 keep-out"):
        found.wire("a", "met2", found.grid.index("met2", 1000 + 9 * 460), 2000, 9000)


def test_huge_strap_is_refused():
    with pytest.raises(RouteError, match="wider than 3000 nm both ways"):
        router().strap("vdd", "met1", Box(2000, 2000, 5005, 5005))
    router().strap("vdd", "met1", Box(2000, 2000, 12000, 5000))


# JOINS AND STACKS
def test_join_lengthens_pins_across_the_track():
    found = router()
    y = found.grid.position("met1", 10)
    pins = [("met1", Box(2000, y + 500, 2260, y + 3000)), ("met1", Box(6000, y - 3000, 6260, y - 400))]
    wire = found.join("a", "met1", 10, pins)
    assert (wire.x1, wire.x2) == (2130 - 70, 6130 + 70)
    stubs = [box for _, layer, box in found.drawn[:2]]
    assert stubs[0] == Box(2000, y - 70, 2260, y + 500)
    assert stubs[1] == Box(6000, y - 400, 6260, y + 70)


def test_join_reaches_a_met1_pin_from_met2():
    found = router()
    x = found.grid.position("met2", 12)
    y = found.grid.position("met1", 20)
    pin = ("met1", Box(x - 130, y - 1000, x + 130, y + 1000))  # a met1 column across the met2 track
    wire = found.join("a", "met2", 12, [pin, ("met2", Box(x - 70, y + 3000, x + 70, y + 5000))])
    via = [box for _, layer, box in found.drawn if layer == "via"]
    assert via == [Box(x - 75, y - 75, x + 75, y + 75)]  # on the met1 track nearest the pin's middle
    assert (wire.x1, wire.y1, wire.y2) == (x - 70, y - 70, y + 5000)


def test_stack_from_li1_to_met4_meets_the_area_rules():
    found = router()
    shapes = found.via("a", "li1", "met4", 1000 + 10 * 460, 1000)  # the origin is on a met1 and a met3 track
    assert [layer for _, layer, _ in found.drawn] == ["mcon", "via", "via2", "via3", "li1", "met1", "met2", "met3",
                                                      "met4"]
    for _, layer, box in found.drawn:
        if layer in METALS:
            assert box.width * box.height >= min_area(layer), layer
    assert len(shapes) == 9


def test_stack_is_refused_whole():
    found = router()
    found.strap("b", "met3", Box(5000, 1400, 8000, 1700))  # 235 nm from the met3 pad
    with pytest.raises(RouteError, match="a: met3 .* b"):
        found.via("a", "met1", "met3", 1000 + 10 * 460, 1000)
    assert len(found.drawn) == 1


def test_instance_shapes_off_the_ports_block_every_net():
    child = Cell("child")
    child.port("p", "met1", Box(0, 0, 260, 2000))
    child.box("met1", Box(600, 0, 860, 2000))
    found = router()
    pins = found.instance(child, kdb.Trans(5000, 5000), {"p": "a"}, "child 1")
    assert pins["p"] == ("met1", Box(5000, 5000, 5260, 7000))
    found.strap("a", "met1", Box(5000, 7000, 5260, 7500))
    with pytest.raises(RouteError, match="owned by child 1 \\(no port\\)"):
        found.strap("a", "met1", Box(5600, 7000, 5860, 7500))
    with pytest.raises(RouteError, match="no net given for port p"):
        found.instance(child, kdb.Trans(9000, 9000), {}, "child 2")
