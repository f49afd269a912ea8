from fractions import Fraction

import pytest

from mantle.check import least_offset
from mantle.placer import SEARCH_LIMIT, UNITS_MOST, Group, PlacementError, offsets, place
from ulvro.stage import NETWORKS

PITCH = 780  # gate pitch of a shared row at L = 0.5 um, nm


def groups_of(*counts, widths=None):
    widths = widths or [1000] * len(counts)
    return [Group("ABCD"[index], count, width) for index, (count, width) in enumerate(zip(counts, widths))]


def largest(placement, groups, pitch=PITCH):
    """Largest group offset, squared, in nm, with the units one pitch apart."""
    order = [unit.group for unit in placement.rows[0]]
    found = offsets(order, {group.name: group.width for group in groups})
    return max(found.values()) * pitch * pitch


def checker_least(groups, rows=1, pitch=PITCH):
    """The checker's least offset on a grid of one pitch, for the same counts and widths."""
    size = sum(group.count for group in groups) // rows
    slots = [(k * pitch, r * 10 * pitch) for r in range(rows) for k in range(size)]
    return least_offset(slots, {group.name: (group.count, group.width) for group in groups})


# PATTERNS
@pytest.mark.parametrize("counts, pattern", [
    ((4, 2, 2), "A B C A A C B A"),
    ((1, 4), "B B A B B"),
    ((2, 1, 1), "A B C A"),
    ((1, 1), "A B"),
    ((3, 1), "A A B A"),
])
def test_pattern_and_its_offset_equal_the_checkers_least(counts, pattern):
    groups = groups_of(*counts)
    placement = place(groups)
    assert placement.pattern() == [pattern]
    assert largest(placement, groups) == checker_least(groups)


def test_2_1_1_in_one_row_leaves_b_and_c_half_a_pitch_off():
    groups = groups_of(2, 1, 1)
    assert largest(place(groups), groups) == Fraction(PITCH, 2) ** 2


def test_one_wide_finger_and_two_narrow_ones_put_the_wide_one_in_the_middle():
    # P0 of twice the width sits between P1 and P2, which stay one pitch off: no order does better
    groups = groups_of(1, 1, 1, widths=[6720, 3360, 3360])
    placement = place(groups)
    assert placement.pattern() == ["B A C"]
    assert placement.islands
    assert largest(placement, groups) == checker_least(groups) == PITCH ** 2


@pytest.mark.parametrize("counts", [(4, 2, 2), (2, 4, 2), (2, 2, 4)])
def test_groups_in_any_order_are_all_centred(counts):
    groups = groups_of(*counts)
    assert largest(place(groups), groups) == 0


@pytest.mark.parametrize("counts", [(3, 1), (1, 3)])
def test_uneven_odd_counts_in_both_orders_reach_the_least(counts):
    groups = groups_of(*counts)
    assert largest(place(groups), groups) == checker_least(groups) == Fraction(PITCH, 2) ** 2


def test_two_rows_turn_the_upper_row_about_the_centre():
    groups = groups_of(2, 2)
    placement = place(groups, rows=2)
    lower, upper = placement.rows
    assert [unit.group for unit in lower] == [unit.group for unit in reversed(upper)]
    assert placement.pattern() == ["B A", "A B"]
    assert checker_least(groups, rows=2) == 0


# NETS AND BREAKS
def stage_groups(kind, counts):
    return [Group(name, count, 1000, *nets) for (name, nets), count in zip(NETWORKS[kind].items(), counts)]


def test_stage_row_keeps_its_two_breaks():
    placement = place(stage_groups("n", (4, 2, 2)), 1, "vss")
    assert placement.pattern() == ["n0 n1 n2 n0 n0 n2 n1 n0"]
    assert placement.breaks() == 2
    row = placement.rows[0]
    assert row[0].left == row[-1].right == "vss"
    for before, unit in zip(row, row[1:]):
        assert unit.split == (before.right != unit.left)


def test_shared_source_pair_needs_no_break():
    groups = [Group("a", 4, 1000, "g1", "vss", "d1"), Group("b", 4, 1000, "g2", "vss", "d2")]
    placement = place(groups, 1, "vss")
    assert placement.pattern() == ["a a b b b b a a"]
    assert placement.breaks() == 0


def test_odd_middle_unit_breaks_on_both_sides():
    groups = [Group("a", 2, 1000, "g", "vss", "d1"), Group("b", 1, 1000, "g", "vss", "d2")]
    row = place(groups, 1, "vss").rows[0]
    assert [unit.group for unit in row] == ["a", "b", "a"]
    assert [unit.split for unit in row] == [False, True, True]


def test_unequal_widths_never_share_a_diffusion():
    groups = [Group("a", 2, 2000, "g", "vss", "d1"), Group("b", 2, 1000, "g", "vss", "d2")]
    row = place(groups, 1, "vss").rows[0]
    for before, unit in zip(row, row[1:]):
        if before.group != unit.group:
            assert unit.split


# REFUSALS
@pytest.mark.parametrize("groups, rows, message", [
    (groups_of(2, 2), 3, "one row or two"),
    ([], 1, "no group"),
    ([Group("A", 0, 1000)], 1, "whole number from 1"),
    ([Group("A", True, 1000)], 1, "whole number from 1"),
    ([Group("A", 2, 0)], 1, "above 0"),
    ([Group("A", 2, 1000), Group("A", 2, 1000)], 1, "given twice"),
    ([Group("A", 2, 1000, "g", "s", "d"), Group("B", 2, 1000)], 1, "every group or of none"),
    ([Group("A", 2, 1000, "g", "s", "s")], 1, "both diffusions"),
    (groups_of(2, 1, 1), 2, "even count"),
])
def test_refusals(groups, rows, message):
    with pytest.raises(PlacementError, match=message):
        place(groups, rows)


def test_a_search_past_its_step_count_is_refused():
    with pytest.raises(PlacementError, match=f"more than the {SEARCH_LIMIT} steps"):
        place(groups_of(25, 13, 11))


def wired_groups(*counts):
    return [Group(name, count, 1000, f"g{name}", "vss", "x") for name, count in zip("abc", counts)]


@pytest.mark.parametrize("counts", [(996, 2, 2), (2, 2, 253)], ids=["lopsided 1000", "one past the limit"])
def test_more_units_than_the_placer_arranges_are_refused_with_the_reason(counts):
    with pytest.raises(PlacementError, match=f"at most {UNITS_MOST}, because"):
        place(wired_groups(*counts), 1, "vss")


@pytest.mark.parametrize("counts", [(252, 2, 2), (2, 2, 252)])
def test_lopsided_row_at_the_limit_is_placed(counts):
    assert len(place(wired_groups(*counts), 1, "vss").rows[0]) == UNITS_MOST
