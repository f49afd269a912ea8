from dataclasses import replace

import klayout.db as kdb
import pytest

from mantle.devices import Finger, FingerRow, Mosfet, chain
from mantle.latchup import missed
from mantle.layout import Cell
from mantle.tech import RuleError

from geometry import diffusion_lengths, dummy_ends, gate_boxes, gates, island_lengths, region, transistors

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def drawn(model, w, l, nf=2):
    cell = Cell("probe")
    Mosfet(model, w=w, l=l, nf=nf, source="s", drain="d", gate="g").draw(cell)
    return cell


# WIDTH AND LENGTH AT AND UNDER THE RULES
@pytest.mark.parametrize("model", [NFET, PFET])
def test_width_one_step_under_difftap_2_is_refused(model):
    with pytest.raises(RuleError, match="difftap.2"):
        Mosfet(model, w=0.415, l=0.5)


@pytest.mark.parametrize("model", [NFET, PFET])
def test_length_one_step_under_poly_1b_is_refused(model):
    with pytest.raises(RuleError, match="poly.1b"):
        Mosfet(model, w=1.0, l=0.345)


@pytest.mark.parametrize("model", [NFET, PFET])
def test_least_width_and_length_are_drawn_to_size(model):
    channels = list(gates(drawn(model, 0.42, 0.35, nf=2)).each())
    assert len(channels) == 4  # two fingers and a dummy at each end
    for channel in channels:
        box = channel.bbox()
        assert (box.width(), box.height()) == (350, 420)
        assert channel.is_box()


def test_width_off_grid_is_refused_not_rounded():
    with pytest.raises(RuleError, match="grid"):
        Mosfet(NFET, w=0.4225, l=0.5)


def test_unknown_device_is_refused():
    with pytest.raises(RuleError, match="nokit_nfet"):
        Mosfet("nokit_nfet", w=1.0, l=0.5)


# SIZES AND COUNTS THAT ARE NOT NUMBERS
@pytest.mark.parametrize("w, error, words", [("1.0", TypeError, "W must be a number"),
                                             (float("nan"), ValueError, "finite"),
                                             (float("inf"), ValueError, "finite"),
                                             (True, TypeError, "W must be a number")])
def test_width_that_is_not_a_length_fails_clearly(w, error, words):
    with pytest.raises(error, match=words):
        Mosfet(NFET, w=w, l=0.5)


@pytest.mark.parametrize("key, value, error", [("dummies", -1, ValueError), ("dummies", 1.0, TypeError),
                                               ("nf", 0, ValueError), ("nf", 1.5, TypeError)])
def test_count_that_is_not_a_count_fails_clearly(key, value, error):
    with pytest.raises(error, match=key):
        Mosfet(NFET, w=1.0, l=0.5, **{key: value})


def test_row_takes_um_and_refuses_off_grid():
    row = FingerRow(NFET, 0.42, 0.35, [Finger("m", "g", "vss", "d")], "vss")
    assert (row.w, row.l) == (420, 350)
    with pytest.raises(RuleError, match="L: .*grid"):
        FingerRow(NFET, 0.42, 0.352, [Finger("m", "g", "vss", "d")], "vss")


# ROW ENDS AND DUMMIES
@pytest.mark.parametrize("nf", [1, 3, 5])
@pytest.mark.parametrize("shared", [True, False])
def test_odd_finger_counts_are_drawn_with_both_dummies(nf, shared):
    cell = Cell("probe")
    Mosfet(NFET, w=1.0, l=0.5, nf=nf, shared=shared, source="vss", drain="d", gate="g").draw(cell)
    assert len(gate_boxes(cell)) == nf + 2
    assert dummy_ends(cell) == (1, 1)


def test_row_without_dummies_may_end_on_a_signal():
    fingers = [Finger("m", "g", "vss", "d")]
    cell = Cell("probe")
    FingerRow(NFET, 1.0, 0.5, fingers, "vss").draw(cell)
    assert len(gate_boxes(cell)) == 1


def test_dummy_on_a_signal_net_is_refused():
    fingers = [Finger("dummy", "o1", "vss", "vss"), Finger("m", "g", "vss", "d"), Finger("m", "g", "d", "vss")]
    with pytest.raises(RuleError, match="dummy"):
        FingerRow(NFET, 1.0, 0.5, fingers, "vss")


def test_dummies_sit_on_the_supply_at_both_ends():
    device = Mosfet(NFET, w=1.0, l=0.5, nf=4, dummies=2, source="vss", drain="d", gate="g")
    fingers = device.row.fingers
    assert [f.dummy for f in fingers] == [True, True, False, False, False, False, True, True]
    for finger in fingers:
        if finger.dummy:
            assert (finger.gate, finger.left, finger.right) == ("vss", "vss", "vss")


@pytest.mark.parametrize("cut, ends", [(slice(1, None), (0, 1)), (slice(None, -1), (1, 0))])
def test_a_missing_dummy_is_found_by_counting_gates(cut, ends):
    fingers = Mosfet(NFET, w=1.0, l=0.5, nf=2, source="vss").row.fingers[cut]
    cell = Cell("probe")
    FingerRow(NFET, 1.0, 0.5, fingers, "vss").draw(cell)
    assert dummy_ends(cell) == ends


def test_two_dummies_at_each_end_are_counted():
    cell = Cell("probe")
    Mosfet(NFET, w=1.0, l=0.5, nf=3, dummies=2, shared=False, source="vss").draw(cell)
    assert dummy_ends(cell) == (2, 2)


# EVERY FINGER ON EQUAL DIFFUSION
@pytest.mark.parametrize("nf", [1, 2, 3, 4])
@pytest.mark.parametrize("shared", [True, False])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_every_active_finger_has_equal_diffusion(nf, shared, dummies):
    cell = Cell("probe")
    Mosfet(PFET, w=0.6, l=0.5, nf=nf, dummies=dummies, shared=shared, source="vdd").draw(cell)
    active = slice(dummies, len(gate_boxes(cell)) - dummies)
    lengths = diffusion_lengths(cell)[active]
    assert len(set(lengths)) == 1 and lengths[0][0] == lengths[0][1]
    if not shared:
        assert len(set(island_lengths(cell)[active])) == 1


def test_planned_extent_is_the_drawn_one():
    device = Mosfet(NFET, w=0.42, l=0.35, nf=3, shared=False)
    cell = Cell("probe")
    drawn_row = device.draw(cell, 1000, -500)
    assert device.plan(1000, -500).extent.as_list() == drawn_row.extent.as_list()
    box = region(cell, "diff").bbox()
    assert (box.left, box.bottom) == (1000, -500)


def test_chain_breaks_where_nets_differ_and_turns_fingers_to_share():
    devices = {"a": ("in", "vss", "x"), "c": ("out", "vdd", "x")}
    fingers = chain(["a", "c", "c", "a"], devices, "vss", {"in": "top", "out": "bottom"})
    active = [f for f in fingers if not f.dummy]
    assert [(f.left, f.right) for f in active] == [("vss", "x"), ("x", "vdd"), ("vdd", "x"), ("x", "vss")]
    assert not any(f.split for f in active)


def test_chain_that_cannot_end_on_the_supply_is_refused():
    devices = {"a": ("in", "vss", "x"), "b": ("in", "x", "out")}
    with pytest.raises(RuleError, match="ends on"):
        chain(["a", "b"], devices, "vss", {"in": "top"})


def test_unshared_fingers_and_their_dummies_get_their_own_islands():
    cell = Cell("probe")
    row = Mosfet(NFET, w=1.0, l=0.5, nf=4, shared=False, source="vss", drain="d", gate="g").draw(cell)
    assert len(row.islands) == 6
    assert gates(cell).count() == 6


# GATE CONTACTS AT THE ROW ENDS
def stage_like(contacts):
    devices = {"a": ("in", "vss", "x"), "b": ("in", "x", "out"), "c": ("out", "vdd", "x")}
    fingers = chain(list("abca"), devices, "vss", {"in": "top", "out": "bottom"})
    return FingerRow(NFET, 1.0, 0.5, fingers, "vss", contacts=contacts)


def tied_side(cell, geometry, index):
    """The side to which a dummy's poly runs past its end cap."""
    gate = geometry.gates[index]
    poly = region(cell, "poly")
    above = poly & kdb.Region(kdb.Box(gate.x1, gate.y2 + 200, gate.x2, gate.y2 + 300))
    below = poly & kdb.Region(kdb.Box(gate.x1, gate.y1 - 300, gate.x2, gate.y1 - 200))
    assert above.is_empty() != below.is_empty()
    return "top" if not above.is_empty() else "bottom"


def test_end_contacts_sit_one_spacing_beyond_the_outer_stripes():
    cell = Cell("probe")
    geometry = stage_like({"in": "left", "out": "right"}).draw(cell, 0, 0)
    stripes = [d.metal for d in geometry.diffusions if d.metal is not None]
    assert geometry.pads[("in", "top")].x2 == min(s.x1 for s in stripes) - 140
    assert geometry.pads[("out", "bottom")].x1 == max(s.x2 for s in stripes) + 140


def test_middle_contacts_keep_both_dummies_away_from_their_neighbour():
    cell = Cell("probe")
    geometry = stage_like({}).draw(cell, 0, 0)
    assert tied_side(cell, geometry, 0) == "bottom"
    assert tied_side(cell, geometry, len(geometry.gates) - 1) == "bottom"


def test_dummy_is_tied_away_from_a_strap_that_passes_it():
    cell = Cell("probe")
    geometry = stage_like({"in": "left", "out": "right"}).draw(cell, 0, 0)
    assert tied_side(cell, geometry, 0) == "bottom"  # in passes the left dummy on top
    assert tied_side(cell, geometry, len(geometry.gates) - 1) == "top"  # out passes the right one below


def test_dummies_with_straps_on_both_sides_are_refused():
    with pytest.raises(RuleError, match="left dummies"):
        stage_like({"in": "left", "out": "left"}).draw(Cell("probe"), 0, 0)


@pytest.mark.parametrize("contacts, words", [({"in": "centre"}, "middle, left or right"),
                                             ({"g": "left"}, "no finger")])
def test_contact_request_that_cannot_be_met_is_refused(contacts, words):
    with pytest.raises(ValueError, match=words):
        stage_like(contacts)


def test_dummy_inside_the_row_is_refused():
    pair = [Finger("m", "g", "vss", "d"), Finger("m", "g", "d", "vss")]
    fingers = pair + [Finger("dummy", "vss", "vss", "vss")] + pair
    with pytest.raises(RuleError, match="inside the row"):
        FingerRow(NFET, 1.0, 0.5, fingers, "vss")


def test_row_off_the_grid_is_refused():
    with pytest.raises(RuleError, match="grid"):
        Mosfet(NFET, w=1.0, l=0.5).plan(2, 0)


# FINGERS OF UNEQUAL WIDTH
def mixed_row(p1=3360, p0=6720, p2=3360):
    fingers = [Finger("dummy", "vdd", "vdd", "vdd"),
               Finger("p1", "in", "y", "out", "bottom", width=p1),
               Finger("p0", "in", "vdd", "y", "bottom", width=p0),
               Finger("p2", "out", "y", "vss", "top", width=p2),
               Finger("dummy", "vdd", "vdd", "vdd")]
    return FingerRow(PFET, 6.72, 0.5, fingers, "vdd", contacts={"in": "left", "out": "right"})


def test_unequal_fingers_get_islands_of_their_own_on_one_centre_line():
    cell = Cell("probe")
    geometry = mixed_row().draw(cell)
    islands = sorted((island.bbox() for island in region(cell, "diff").each()), key=lambda box: box.left)
    assert [island.height() for island in islands] == [6720, 3360, 6720, 3360, 6720]
    assert [b.left - a.right for a, b in zip(islands, islands[1:])] == [270] * 4  # p0 and p2 meet on y
    channels = gate_boxes(cell)
    assert [gate.height() for gate in channels] == [6720, 3360, 6720, 3360, 6720]
    assert len({gate.bottom + gate.top for gate in channels + islands}) == 1
    assert (geometry.diff.y1, geometry.diff.y2) == (0, 6720)

    # contacts of every island inside that island
    licon = region(cell, "licon")
    assert (licon.interacting(region(cell, "diff")) - region(cell, "diff")).is_empty()
    assert sorted(w for _, _, _, w, _ in transistors(cell)) == [3360, 3360, 6720, 6720, 6720]


def test_dummy_at_its_neighbours_width_shares_its_diffusion():
    fingers = [Finger("dummy", "vdd", "vdd", "vdd", width=3360), Finger("a", "g", "vdd", "d", width=3360),
               Finger("b", "g", "d", "vdd"), Finger("dummy", "vdd", "vdd", "vdd")]
    geometry = FingerRow(PFET, 6.72, 0.5, fingers, "vdd").plan()
    assert [island.height for island in geometry.islands] == [3360, 6720]


@pytest.mark.parametrize("widths, words", [({"p0": 6725}, "wider than the row's W"),
                                           ({"p1": 3355}, "cannot be centred"),
                                           ({"p1": 415}, "difftap.2"),
                                           ({"p2": 3362}, "grid")])
def test_finger_width_that_cannot_be_drawn_is_refused(widths, words):
    with pytest.raises(RuleError, match=words):
        mixed_row(**widths)


def test_row_without_a_finger_of_width_w_is_refused():
    with pytest.raises(ValueError, match="widest finger"):
        FingerRow(PFET, 6.72, 0.5, [Finger("m", "g", "vdd", "d", width=3360)], "vdd")


def test_equal_widths_given_explicitly_draw_the_row_of_width_w():
    plain = stage_like({"in": "left", "out": "right"})
    given = FingerRow(NFET, 1.0, 0.5, [replace(finger, width=1000) for finger in plain.fingers], "vss",
                      contacts={"in": "left", "out": "right"})
    shapes = [[(layer, box.as_list()) for layer, box in row.plan(0, 0).shapes] for row in (plain, given)]
    assert shapes[0] == shapes[1]


# TAP COLUMNS AS DRAWN
def test_wide_pfet_row_gets_tap_columns_in_mirror_pairs():
    device = Mosfet(PFET, 31.58, 3.38, nf=10)
    count = len(device.row.fingers)
    assert device.row.taps == frozenset({5, 7})
    assert {count - boundary for boundary in device.row.taps} == device.row.taps
    cell = Cell("probe")
    geometry = device.draw(cell)
    assert missed(geometry, device.row.ring_sides) is None
    assert len(geometry.taps) == 2
    taps = region(cell, "tap")
    assert taps.count() == 2 and all(piece.bbox().height() == 31580 for piece in taps.each())
    assert (region(cell, "nsdm") & region(cell, "psdm")).is_empty()
    assert (region(cell, "nsdm") & taps).area() == taps.area()
    assert (region(cell, "diff") & taps).is_empty()
    for column in geometry.taps:
        assert (column.y1, column.y2) == (geometry.extent.y1, geometry.extent.y2)


def test_ring_sides_that_are_not_sides_are_refused():
    fingers = [Finger("a", "g", "s", "d")]
    with pytest.raises(ValueError, match="ring sides"):
        FingerRow(NFET, 1, 0.5, fingers, "s", ring_sides=("left",))


def test_guard_ring_joins_each_tap_column_and_refuses_one_outside():
    from mantle.layout import Box
    from mantle.single import place_device
    from mantle.wells import GuardRing

    cell = Cell("probe")
    placed = place_device(cell, Mosfet(PFET, 31.58, 3.38, nf=10), "n", "s")
    metal = region(cell, "met1")
    ring = kdb.Region(kdb.Box(*placed.ring.outer.as_list())) - kdb.Region(kdb.Box(*placed.ring.inner.as_list()))
    for column in placed.row.taps:
        piece = next(p for p in metal.each() if p.bbox().contains(kdb.Point(column.cx, column.cy)))
        assert not (kdb.Region(piece) & ring).is_empty()
    with pytest.raises(RuleError, match="not inside the ring's box"):
        GuardRing("p", "vss").draw(Cell("other"), Box(0, 0, 1000, 1000), [Box(900, 0, 1310, 1000)])
