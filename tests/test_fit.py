import pytest

from mantle.build import ROOT
from mantle.fit import LEAST_SPREAD, deck_at, deck_celsius, grid_points
from mantle.sizing import FitError

BENCHES = [ROOT / "benches" / "acm_fit_nfet.sp", ROOT / "benches" / "acm_fit_pfet.sp"]

DECK = """fit deck
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param wf = 27.5
* .param wf = 1 is a comment and stays as it is
X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt W={wf} L=0.5 nf=1
.end
"""


# FINGER WIDTH
def test_deck_at_replaces_the_one_width_line():
    text = deck_at(DECK, 13.445)
    assert text == DECK.replace(".param wf = 27.5\n", ".param wf = 13.445\n")
    assert text.count(".param wf = 13.445") == 1
    assert "* .param wf = 1 is a comment" in text


@pytest.mark.parametrize("deck, count", [
    (DECK.replace(".param wf = 27.5\n", ""), 0),
    (DECK.replace(".param wf = 27.5\n", ".param wf = 27.5\n.param wf = 3.36\n"), 2),
    (DECK.replace(".param wf = 27.5\n", ".param wfx = 27.5\n"), 0),
], ids=["none", "two", "another name"])
def test_deck_without_exactly_one_width_line_is_refused(deck, count):
    with pytest.raises(FitError, match=f"exactly one '.param wf = ...' line, not {count}"):
        deck_at(deck, 13.445)


@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.stem)
def test_committed_benches_take_a_width_and_a_temperature(bench):
    text = bench.read_text()
    assert ".param wf = 1.68\n" in deck_at(text, 1.68)
    assert deck_celsius(text) == 27.0


# TEMPERATURE
def test_deck_celsius_reads_the_temp_line():
    assert deck_celsius(DECK) == 27.0
    assert deck_celsius(DECK.replace(".temp 27", ".temp -40.5")) == -40.5


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".temp 27\n", ""), "exactly one .temp line, not 0"),
    (DECK.replace(".temp 27\n", ".temp 27\n.temp 85\n"), "exactly one .temp line, not 2"),
    (DECK.replace(".temp 27", ".temp hot"), "reads 'hot', not a temperature"),
])
def test_deck_without_one_numeric_temperature_is_refused(deck, message):
    with pytest.raises(FitError, match=message):
        deck_celsius(deck)


# FIT GRID
def columns(*rows):
    names = ("gate", "source", "drain", "fixed", "tied")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def test_each_kept_row_gives_a_grounded_and_a_tied_body_point():
    grid = columns((0.03, 0.0, 0.06, 1e-12, 2e-12), (0.05, 0.01, 0.04, 3e-12, 4e-12))
    assert grid_points(grid) == [
        (0.03, 0.0, 0.06, 0.0, 1e-12),
        (0.03, 0.0, 0.06, 0.03, 2e-12),
        (0.05, 0.01, 0.04, 0.0, 3e-12),
        (0.05, 0.01, 0.04, 0.05, 4e-12),
    ]


def test_rows_with_the_drain_under_least_spread_are_dropped():
    assert LEAST_SPREAD == 0.005
    grid = columns(
        (0.03, 0.0, 0.0049, 1e-12, 2e-12),  # just under
        (0.03, 0.0, LEAST_SPREAD, 3e-12, 4e-12),  # just at
        (0.03, 0.02, 0.02, 5e-12, 6e-12),  # on the source
        (0.03, 0.03, 0.01, 7e-12, 8e-12),  # under the source
    )
    assert grid_points(grid) == [(0.03, 0.0, LEAST_SPREAD, 0.0, 3e-12), (0.03, 0.0, LEAST_SPREAD, 0.03, 4e-12)]


# The fit benches step the source by 10 mV and the drain by 5 mV, and wrdata writes them back as decimals
@pytest.mark.parametrize("source, drain", [(0.0, 0.005), (0.01, 0.015), (0.02, 0.025), (0.03, 0.035),
                                           (0.04, 0.045), (0.05, 0.055)])
def test_drain_least_spread_over_each_bench_source_is_kept(source, drain):
    grid = columns((0.03, source, drain, 1e-12, 2e-12), (0.03, source, drain - 0.0001, 3e-12, 4e-12))
    assert grid_points(grid) == [(0.03, source, drain, 0.0, 1e-12), (0.03, source, drain, 0.03, 2e-12)]


def test_empty_grid_gives_no_points():
    assert grid_points(columns()) == []
