import concurrent.futures
import copy
import json
import math

import pytest

from mantle.sizing import ParameterTable, TableError, read_table
from ulvro import balance
from ulvro.balance import (AGREEMENT, PLANS, BalanceError, acm_balance, acm_solution, agree, bracket, dc_balance,
                           difference, interpolated, plan_sizes)
from ulvro.sizes import load

from sizing_note import balance_figures

VARIANTS = ("st", "stb")
REVIEW = {"eight_1p68": 190, "one_6p72_3p36": 27}  # um of N unit, the review's trip-point sweeps of the classic stage


@pytest.fixture(scope="module")
def table():
    return read_table(balance.TABLE)


@pytest.fixture(scope="module")
def acm(table):
    return {(variant, plan): acm_balance(load(variant), plan, table) for variant in VARIANTS for plan in PLANS}


def balances_of(variant, folder):
    return variant, dc_balance(load(variant), list(PLANS), folder)


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    root = tmp_path_factory.mktemp("balance")
    found = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        for variant, results in pool.map(balances_of, VARIANTS, [root / variant for variant in VARIANTS]):
            for plan, result in results.items():
                found[(variant, plan)] = result
    return found


class SwappedTable:
    """A table that answers for each kind with the other kind's nearest fit."""

    def __init__(self, table):
        self.table = table
        self.kelvin = table.kelvin

    def lookup(self, kind, finger_um, tolerance=0.01):
        found = copy.copy(self.table.lookup("p" if kind == "n" else "n", finger_um, tolerance=math.inf))
        found.kind = kind
        return found


# FIRST METHOD

@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("plan", PLANS)
def test_acm_balance_takes_the_fit_of_its_own_n_finger(acm, variant, plan):
    found = acm[(variant, plan)]
    assert abs(found["fit_finger_um"] / found["finger_um"] - 1) <= 0.01


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("plan", PLANS)
def test_inner_nodes_lie_between_their_rail_and_the_output(acm, variant, plan):
    found = acm[(variant, plan)]
    assert 0 < found["x_v"] < balance.BALANCE_SUPPLY / 2 < found["y_v"] < balance.BALANCE_SUPPLY


def test_balance_without_the_fit_of_its_finger_is_refused(tmp_path):
    source = json.loads(balance.TABLE.read_text())
    kept = [entry for entry in source["devices"] if not (entry["kind"] == "n" and entry["finger_um"] > 90)]
    assert len(kept) == len(source["devices"]) - 1
    source["devices"] = kept
    with pytest.raises(TableError, match="no n fit within 1% of a 89.8"):
        acm_balance(load("st"), "eight_1p68", ParameterTable(source, tmp_path / "cut.json"))


def test_balance_without_a_p_finger_is_refused(tmp_path):
    source = json.loads(balance.TABLE.read_text())
    source["devices"] = [entry for entry in source["devices"] if entry["finger_um"] != 1.68]
    with pytest.raises(TableError, match="no p fit within 1% of a 1.68 um finger"):
        acm_balance(load("st"), "eight_1p68", ParameterTable(source, tmp_path / "cut.json"))


def test_unknown_plan_is_refused(table):
    with pytest.raises(BalanceError, match="no finger plan 'nokit'"):
        acm_balance(load("st"), "nokit", table)


# SECOND METHOD AND THE AGREEMENT

@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("plan", PLANS)
def test_both_methods_agree_within_ten_percent(acm, dc, variant, plan):
    assert agree(acm[(variant, plan)]["unit_um"], dc[(variant, plan)]["unit_um"])


@pytest.fixture(scope="module")
def review_dc(tmp_path_factory):
    """The trip-point balance of the classic stage as the review swept it: N0:N1:N2 2:1:1, two N fingers per unit."""
    base = plan_sizes(load("st"), "eight_1p68", 55, (2, 1, 1), 2)
    return dc_balance(base, list(REVIEW), tmp_path_factory.mktemp("review"))


@pytest.mark.parametrize("plan", REVIEW)
def test_classic_balance_is_where_the_review_found_it(review_dc, plan):
    assert review_dc[plan]["unit_um"] == pytest.approx(REVIEW[plan], rel=0.05)


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("plan", PLANS)
def test_swapped_n_and_p_fits_fail_the_agreement(table, dc, variant, plan):
    swapped = acm_solution(load(variant), plan, SwappedTable(table))
    assert not agree(swapped["unit_um"], dc[(variant, plan)]["unit_um"])


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("plan", PLANS)
def test_sizing_note_gives_both_balance_points(acm, dc, variant, plan):
    figures = balance_figures()
    assert (variant, plan) in figures, f"doc/sizing.md gives no balance of {variant} {plan}"
    written_acm, written_dc = figures[(variant, plan)]
    assert written_acm == pytest.approx(acm[(variant, plan)]["unit_um"], abs=0.051)
    assert written_dc == pytest.approx(dc[(variant, plan)]["unit_um"], abs=0.051)


def test_fine_run_brackets_the_balance_between_neighbouring_widths(dc):
    for result in dc.values():
        low, high = result["between_um"]
        assert low < result["unit_um"] < high
        assert result["trips_mv"][0] >= 30 >= result["trips_mv"][1]


# SEARCH AND COMPARISON

def test_bracket_finds_the_span_that_holds_the_level():
    points = [(10, 0.040), (20, 0.035), (40, 0.031), (80, 0.028)]
    assert bracket(points, 0.030) == ((40, 0.031), (80, 0.028))
    assert bracket(list(reversed(points)), 0.030) == ((40, 0.031), (80, 0.028))


def test_bracket_takes_a_level_on_an_end_point():
    points = [(10, 0.040), (20, 0.035)]
    assert bracket(points, 0.040) == ((10, 0.040), (20, 0.035))
    assert bracket(points, 0.035) == ((10, 0.040), (20, 0.035))


@pytest.mark.parametrize("level, side", [(0.0401, "under"), (0.0349, "above")])
def test_level_just_outside_the_widths_is_refused(level, side):
    with pytest.raises(BalanceError, match=f"stays {side}"):
        bracket([(10, 0.040), (20, 0.035)], level)


def test_trip_that_does_not_fall_with_width_is_refused():
    with pytest.raises(BalanceError, match="does not fall"):
        bracket([(10, 0.040), (20, 0.035), (40, 0.036)], 0.0355)


def test_interpolation_is_linear_in_the_log_of_the_width():
    assert interpolated((10, 0.040), (40, 0.030), 0.035) == pytest.approx(20)


@pytest.mark.parametrize("acm_um, dc_um, inside", [
    (109.99, 100, True), (110.02, 100, False), (90.01, 100, True), (89.98, 100, False),
    (100, 110.02, True), (100, 111.2, False),
])
def test_agreement_limit_is_ten_percent_of_the_trip_point_width(acm_um, dc_um, inside):
    assert AGREEMENT == 0.10
    assert agree(acm_um, dc_um) is inside


@pytest.mark.parametrize("acm_um, dc_um", [(0, 10), (10, 0), (-5, 10), (float("nan"), 10)])
def test_widths_that_cannot_be_compared_are_refused(acm_um, dc_um):
    with pytest.raises(BalanceError):
        difference(acm_um, dc_um)


def test_search_narrows_a_known_balance(monkeypatch):
    def trips(sizes, widths, folder, supply):
        return {(plan, width): 0.045 - 0.005 * math.log(width / 10) for plan, width in widths}

    monkeypatch.setattr(balance, "trips", trips)
    found = dc_balance(load("st"), ["eight_1p68"], "unused")
    assert found["eight_1p68"]["unit_um"] == pytest.approx(10 * math.exp(3), rel=0.002)


def test_search_with_no_balance_in_range_is_refused(monkeypatch):
    monkeypatch.setattr(balance, "trips", lambda sizes, widths, folder, supply:
                        {(plan, width): 0.035 - 1e-6 * width for plan, width in widths})
    with pytest.raises(BalanceError, match="stays above 30 mV"):
        dc_balance(load("st"), ["eight_1p68"], "unused")
