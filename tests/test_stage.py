import copy
import importlib.util
import itertools
import re
from fractions import Fraction

import pytest

from mantle.build import ROOT
from ulvro.netlists import texts
from ulvro.sizes import Sizes, load
from ulvro.stage import order

from geometry import Read, active_widths, channels
from test_sizes import BASE, EIGHTH

spec = importlib.util.spec_from_file_location("st_stage", ROOT / "cells" / "st_stage.py")
st_stage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(st_stage)


def sizes_with(edit=None):
    data = copy.deepcopy(BASE)
    if edit:
        edit(data)
    return Sizes(data, "case.json")


RUNS = itertools.count()


def drawn(tmp_path, sizes, name="st_stage"):
    """The stage drawn, written to GDS and read back."""
    path = tmp_path / f"{name}-{next(RUNS)}.gds"
    st_stage.draw(sizes, name).write(str(path))
    return Read(path, name)


def device_lines(text, kind):
    """(device, W in nm) of every finger line of one network."""
    found = []
    for line in text.splitlines():
        match = re.match(r"XM(?:\d+_)?([NP]\d)_\d+ .* W=(\S+) L=", line)
        if match and match.group(1)[0] == kind.upper():
            found.append((match.group(1).lower(), round(float(match.group(2)) * 1000)))
    return found


def centroids(names):
    positions = {}
    for index, name in enumerate(names):
        positions.setdefault(name, []).append(index)
    return {name: Fraction(sum(p), len(p)) for name, p in positions.items()}


# FINGER ORDER
@pytest.mark.parametrize("m", [1, 2, 3, 4, 6])
def test_order_holds_the_counts_of_the_file(m):
    sizes = sizes_with(lambda d: [d["n"][k].update(fingers_per_unit=m) for k in d["n"]])
    row = order(sizes.devices, "n")
    assert [row.count(name) for name in ("n0", "n1", "n2")] == [2 * m, m, m]


@pytest.mark.parametrize("m", [2, 4, 6])
def test_even_m_centres_every_device(m):
    sizes = sizes_with(lambda d: [d["p"][k].update(fingers_per_unit=m) for k in d["p"]])
    row = order(sizes.devices, "p")
    centre = Fraction(len(row) - 1, 2)
    assert set(centroids(row).values()) == {centre}


@pytest.mark.parametrize("m", [1, 3, 5])
def test_odd_m_centres_device_0_and_keeps_1_and_2_at_the_least_offset(m):
    # an odd count m of B among 4m positions cannot sit closer to the centre than 1/(2m) of a pitch
    sizes = sizes_with(lambda d: [d["p"][k].update(fingers_per_unit=m) for k in d["p"]])
    row = order(sizes.devices, "p")
    found = centroids(row)
    centre = Fraction(len(row) - 1, 2)
    assert found["p0"] == centre
    assert sorted(found[name] - centre for name in ("p1", "p2")) == [Fraction(-1, 2 * m), Fraction(1, 2 * m)]


def test_n0_of_three_units_is_placed_on_the_centre_in_both_views(tmp_path):
    sizes = sizes_with(lambda d: d["n"]["n0"].update(units=3))
    row = order(sizes.devices, "n")
    assert [row.count(name) for name in ("n0", "n1", "n2")] == [6, 2, 2]
    assert set(centroids(row).values()) == {Fraction(len(row) - 1, 2)}
    assert [name for name, _ in device_lines(texts(sizes)["st_stage.spice"], "n")] == row
    assert active_widths(drawn(tmp_path, sizes), False) == [27500] * 10


# BOTH VIEWS FOLLOW THE FILE
def halved_units(sizes):
    data = copy.deepcopy(BASE)
    for name in ("n0", "n1", "n2"):
        data["n"][name]["units"] = sizes.devices[name].units // 2
    return data


def test_doubling_the_n_units_doubles_the_n_fingers_in_both_views(tmp_path):
    base = sizes_with()
    double = sizes_with(lambda d: [d["n"][k].update(units=2 * d["n"][k]["units"]) for k in d["n"]])

    base_gds = active_widths(drawn(tmp_path, base), False)
    double_cell = drawn(tmp_path, double)
    assert base_gds == [27500] * 8
    assert active_widths(double_cell, False) == [27500] * 16
    assert active_widths(double_cell, True) == [1680] * 8

    for name in ("st_stage.spice", "ulvro.spice"):
        base_lines = device_lines(texts(base)[name], "n")
        double_lines = device_lines(texts(double)[name], "n")
        assert len(double_lines) == 2 * len(base_lines)
        assert device_lines(texts(double)[name], "p") == device_lines(texts(base)[name], "p")
    stage = device_lines(texts(double)["st_stage.spice"], "n")
    assert [name for name, _ in stage].count("n0") == 8

    # halving back restores both views exactly
    halved = Sizes(halved_units(double), "case.json")
    assert active_widths(drawn(tmp_path, halved), False) == base_gds
    assert texts(halved) == texts(base)


def test_wider_p_fingers_reach_both_views(tmp_path):
    wide = sizes_with(lambda d: [d["p"][k].update(finger_um=3.36) for k in d["p"]])
    assert active_widths(drawn(tmp_path, wide), True) == [3360] * 8
    for name in ("st_stage.spice", "ulvro.spice"):
        assert {w for _, w in device_lines(texts(wide)[name], "p")} == {3360}


def test_stage_of_four_two_two_fingers_draws_them(tmp_path):
    """The sizes committed before the window study: 4:2:2 fingers of 27.5 um and of 1.68 um."""
    cell = drawn(tmp_path, sizes_with())
    for well, width in ((False, 27500), (True, 1680)):
        row = channels(cell, well)
        assert [w for _, w, _ in row] == [width] * 10  # eight fingers and a dummy at each end
        assert {length for _, _, length in row} == {500}


def test_committed_stage_draws_the_sizes_file(tmp_path):
    """Twelve N fingers of 27.025 um, and P1, P0 and P2 of 3.36, 6.72 and 3.36 um, each row between two dummies."""
    cell = drawn(tmp_path, load("st"))
    n_row, p_row = channels(cell, False), channels(cell, True)
    assert [w for _, w, _ in n_row] == [27025] * 14
    assert [w for _, w, _ in p_row] == [3360, 3360, 6720, 3360, 3360]
    assert {length for _, _, length in n_row + p_row} == {500}


@pytest.mark.parametrize("finger_um", [0.42, 1.0, 1.515, 1.52])
def test_narrow_rows_are_drawn_to_size(tmp_path, finger_um):
    narrow = sizes_with(lambda d: [d[kind][k].update(finger_um=finger_um) for kind in "np" for k in d[kind]])
    cell = drawn(tmp_path, narrow)
    width = round(finger_um * 1000)
    assert active_widths(cell, False) == [width] * 8
    assert active_widths(cell, True) == [width] * 8


# THE ONE-EIGHTH OVERRIDE OF STAGE 7
def test_stage_7_override_is_its_own_cell_at_one_eighth(tmp_path):
    data = copy.deepcopy(BASE)
    data["overrides"] = {"7": copy.deepcopy(EIGHTH)}
    sizes = Sizes(data, "case.json")

    own = drawn(tmp_path, sizes, "st_stage_7")
    base = drawn(tmp_path, sizes)
    assert sum(active_widths(own, True)) * 8 == sum(active_widths(base, True))
    assert active_widths(own, True) == [420] * 4
    assert active_widths(own, False) == active_widths(base, False)

    netlists = texts(sizes)
    assert sorted(netlists) == ["st_stage.spice", "st_stage_7.spice", "ulvro.spice"]
    assert netlists["st_stage_7.spice"].count(".subckt st_stage_7 in out vdd vss") == 1

    def totals(lines):
        found = {}
        for name, width in lines:
            found[name] = found.get(name, 0) + width
        return found

    own_p = totals(device_lines(netlists["st_stage_7.spice"], "p"))
    base_p = totals(device_lines(netlists["st_stage.spice"], "p"))
    assert {name: 8 * width for name, width in own_p.items()} == base_p

    ring = netlists["ulvro.spice"]
    for k in range(1, 14):
        stage_lines = [line for line in ring.splitlines() if line.startswith(f"XM{k}_P")]
        stage_p = totals(device_lines("\n".join(stage_lines), "p"))
        assert stage_p == (own_p if k == 7 else base_p), k


def test_stage_cell_that_the_file_does_not_override_is_refused():
    with pytest.raises(ValueError, match="st_stage_7"):
        st_stage.draw(sizes_with(), "st_stage_7")


def test_stage_cells_follow_the_overrides():
    assert st_stage.names("st") == ["st_stage"]


# FIXED PLANS OF OTHER SHAPES
@pytest.mark.parametrize("case", ["st_stage_unequal", "st_stage_odd"])
def test_case_plans_draw_the_fingers_they_type(case, tmp_path):
    sizes = load("st", ROOT / "tests" / "cases" / f"{case}.sizes.json")
    cell = drawn(tmp_path, sizes)
    text = texts(sizes)["st_stage.spice"]
    for kind, well in (("n", False), ("p", True)):
        assert sorted(active_widths(cell, well)) == sorted(width for _, width in device_lines(text, kind))
