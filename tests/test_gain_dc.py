import csv
import math
import pathlib
import re
import shutil

import pytest

from dc_runs import run, write_run
from trip_ramps import STEPS, VDD, clipped
from ulvro import gain
from ulvro.trip import TripError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gain_dc.sp"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "ulvro-st"
NETLIST = SIGNOFF_RUN / "netlists" / "ulvro.spice"
VALUES = SIGNOFF_RUN / "spec" / "values.csv"
GAIN_DECK = SIGNOFF_RUN / "spec" / "gain" / "tt_vdd_0.1" / "run.sp"
SPICEINIT = SIGNOFF_RUN / "spice" / ".spiceinit"
RING_GDS = ROOT / "build" / "gds" / "st" / "ulvro.gds"
ROW, WHERE = "gain_100mv", "tt vdd=0.1"  # the row that judges the ramp's gain.gain_dc
CARDS = (".param", ".include", ".lib", ".option", ".options", ".temp")
STEP = VDD / STEPS


def ramp_gain(path):
    """The ramp's gain_dc of the extracted ring at tt and 100 mV, as signoff wrote it in values.csv."""
    if not path.exists():
        raise AssertionError(f"{path} is missing: run signoff run signoff/ulvro.toml -D variant=st")
    with path.open(newline="") as file:
        rows = list(csv.DictReader(file))
    found = [row for row in rows if row.get("row") == ROW and row.get("where") == WHERE]
    if len(found) != 1:
        raise AssertionError(f"{path}: {len(found)} rows {ROW} at {WHERE}, not one")
    if found[0].get("netlist") != "layout":
        raise AssertionError(f"{path}: {ROW} was measured on the {found[0].get('netlist')}, not the extracted layout")
    try:
        return float(found[0]["value"])
    except (TypeError, ValueError):
        raise AssertionError(f"{path}: {ROW} is not a number: {found[0]['value']!r}") from None


def signoff_cards(path):
    """The cards before the cells in signoff's deck of a run: the kit's models, the corner, the seed, the
    temperature and the supply."""
    if not path.exists():
        raise AssertionError(f"{path} is missing: run signoff run signoff/ulvro.toml -D variant=st")
    cards = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        words = line.split()
        if words == [".include", "cells.spice"]:
            return cards
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() not in CARDS:
            raise AssertionError(f"{path}: line {number} is not a card of the models, corner or supply: {line!r}")
        cards.append(line)
    raise AssertionError(f"{path}: has no line '.include cells.spice'")


def write_sweep(folder, points, supply=VDD, header="v-sweep v(o6) v(o7) v(vdd)"):
    lines = [header] + [f"{x:.12e} {x:.12e} {y:.12e} {supply:.12e}" for x, y in points]
    (folder / "fine.dat").write_text("\n".join(lines) + "\n")


def window(transfer, centre=0.046, steps=10, step=STEP):
    """Points of a fine sweep up, steps of step either side of centre."""
    return [(centre + k * step, transfer(centre + k * step)) for k in range(-steps, steps + 1)]


def linear(balance, slope):
    return lambda x: clipped(balance + slope * (x - balance))


# THE .DC SLOPE OF A KNOWN SWEEP
def test_slope_of_a_known_sweep(tmp_path):
    write_sweep(tmp_path, window(linear(0.04583, -5.3)))
    balance, slope = gain.dc_reading(tmp_path)
    assert balance == pytest.approx(0.04583, abs=1e-12)
    assert slope == pytest.approx(-5.3, rel=1e-9)


@pytest.mark.parametrize("points, supply, message", [
    (window(linear(0.046, -5.0))[::-1], VDD, "line 3 does not rise in v\\(o6\\)"),
    (window(linear(0.046, -5.0))[:5] + window(linear(0.046, -5.0))[4:], VDD, "line 7 does not rise in v\\(o6\\)"),
    (window(linear(0.046, -5.0), step=STEP * 1.002), VDD, "more than VDD/1000"),
    (window(linear(0.0475, -5.0)), VDD, "at or over the input at the high end"),
    (window(linear(0.0445, -5.0)), VDD, "at or under the input at the low end"),
    (window(linear(0.046, -5.0)), 0.0, "supply is 0 V"),
], ids=["swept down", "a point twice", "step too long", "balance over the window", "balance under the window",
        "no supply"])
def test_sweep_that_is_not_the_decks_fails(tmp_path, points, supply, message):
    write_sweep(tmp_path, points, supply=supply)
    with pytest.raises(TripError, match=message):
        gain.dc_reading(tmp_path)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(TripError, match="ngspice wrote no such file"):
        gain.dc_reading(tmp_path)
    write_sweep(tmp_path, window(linear(0.046, -5.0)), header="v-sweep v(o6) v(o8) v(vdd)")
    with pytest.raises(TripError, match="has no column 'v\\(o7\\)'"):
        gain.dc_reading(tmp_path)
    write_sweep(tmp_path, window(linear(0.046, -5.0)))
    path = tmp_path / "fine.dat"
    path.write_text(path.read_text().replace("e-02", "x-02", 1))
    with pytest.raises(TripError, match=re.escape(f"{path}: line 2 holds a value that is not a number")):
        gain.dc_reading(tmp_path)


def test_moving_supply_fails(tmp_path):
    write_sweep(tmp_path, window(linear(0.046, -5.0)))
    path = tmp_path / "fine.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " 9.990000000000e-02"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TripError, match="supply moves"):
        gain.dc_reading(tmp_path)


# THE COMPARISON WITH THE RAMP
def test_doubled_slope_fails_the_comparison():
    assert gain.dc_agreement_pct(-5.30435, 5.30435) == 0
    assert gain.dc_agreement_pct(-2 * 5.30435, 5.30435) == pytest.approx(100)
    assert gain.dc_agreement_pct(-5.30435, 2 * 5.30435) == pytest.approx(50)


@pytest.mark.parametrize("ratio, within", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)],
                         ids=["steeper, inside", "steeper, past", "shallower, inside", "shallower, past"])
def test_agreement_just_inside_and_past_one_percent(ratio, within):
    assert (gain.dc_agreement_pct(-5.0 * ratio, 5.0) <= gain.DC_AGREEMENT_PCT) is within


@pytest.mark.parametrize("slope, gain_dc, message", [
    (5.0, 5.0, None), (0.0, 5.0, None), (-5.0, 0.0, "not above 0"), (-5.0, -5.0, "not above 0"), (math.nan, 5.0, "slope is not"),
    (-5.0, math.inf, "gain_dc is not"), (-5.0, None, "gain_dc is not"),
], ids=["rising slope", "flat slope", "no gain", "negative gain", "slope nan", "gain inf", "gain missing"])
def test_comparison_refuses_what_is_not_an_inverting_gain(slope, gain_dc, message):
    if message is None:
        assert gain.dc_agreement_pct(slope, gain_dc) >= 100
        return
    with pytest.raises(TripError, match=message):
        gain.dc_agreement_pct(slope, gain_dc)


# SIGNOFF'S FILES OF THE RUN
@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("row,where,value,unit,netlist\ngain_agreement,tt vdd=0.1,0.11,%,layout\n", "0 rows gain_100mv"),
    ("row,where,value,unit,netlist\ngain_100mv,tt vdd=0.1,5.3,,layout\ngain_100mv,tt vdd=0.1,5.3,,layout\n",
     "2 rows gain_100mv"),
    ("row,where,value,unit,netlist\ngain_100mv,tt vdd=0.1,5.3,,schematic\n", "on the schematic"),
    ("row,where,value,unit,netlist\ngain_100mv,tt vdd=0.1,five,,layout\n", "not a number"),
], ids=["missing", "no row", "two rows", "schematic", "garbled"])
def test_ramp_gain_that_cannot_be_read_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AssertionError, match=message):
        ramp_gain(path)


def test_signoff_cards_stop_at_the_cells_and_refuse_anything_else(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* run at tt\n.include models.spice\n.temp 27\n.param vdd=0.1\n.include cells.spice\nVdd vdd 0 1\n")
    assert signoff_cards(path) == [".include models.spice", ".temp 27", ".param vdd=0.1"]
    path.write_text("* run at tt\n.include models.spice\nVdd vdd 0 1\n.include cells.spice\n")
    with pytest.raises(AssertionError, match="line 3 is not a card"):
        signoff_cards(path)
    path.write_text("* run at tt\n.include models.spice\n")
    with pytest.raises(AssertionError, match="has no line"):
        signoff_cards(path)


# THE EXTRACTED CLASSIC RING
def test_dc_slope_of_the_extracted_ring_holds_to_the_ramps_gain(tmp_path):
    for path in (NETLIST, VALUES, GAIN_DECK, SPICEINIT):
        assert path.exists(), f"{path} is missing: run signoff run signoff/ulvro.toml -D variant=st"
        assert path.stat().st_mtime >= RING_GDS.stat().st_mtime, f"{path} is older than {RING_GDS}"
    gain_dc = ramp_gain(VALUES)
    cards = signoff_cards(GAIN_DECK)
    assert ".param vdd=0.1" in cards and any(card.endswith("/corners/tt.spice") for card in cards)
    init = SPICEINIT.read_text().splitlines()
    assert "set ngbehavior=hsa" in init and "set num_threads=1" in init

    folder = tmp_path / "run"
    write_run(folder, DECK, cards + [".include ulvro.spice"], init)
    shutil.copy(NETLIST, folder / "ulvro.spice")
    seconds = run(folder)
    balance, slope = gain.dc_reading(folder)
    agreement = gain.dc_agreement_pct(slope, gain_dc)
    print(f"balance {1000 * balance:.5f} mV, .dc slope {slope:.6g}, ramp gain_dc {gain_dc:.6g}, "
          f"{agreement:.4f}%, {seconds:.1f} CPU-s")
    assert agreement <= gain.DC_AGREEMENT_PCT

    # the same sweep with its slope doubled about the balance, in a copy
    copy = tmp_path / "doubled"
    copy.mkdir()
    lines = (folder / "fine.dat").read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(o7)")
    doubled = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = repr(balance + 2 * (float(fields[column]) - balance))
        doubled.append(" ".join(fields))
    (copy / "fine.dat").write_text("\n".join(doubled) + "\n")
    assert gain.dc_agreement_pct(gain.dc_reading(copy)[1], gain_dc) > gain.DC_AGREEMENT_PCT
