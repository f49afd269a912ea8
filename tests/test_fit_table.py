import json

import pytest

from mantle.fit import entry_of_run
from mantle.sizing import ParameterTable, read_table
from ulvro import fit
from ulvro.balance import PLANS, TABLE, acm_solution, agree
from ulvro.sizes import load
from ulvro.stage import MODEL

from sizing_note import balance_figures

LIMIT_PCT = 10  # the fit must reproduce the simulated current within this at each check point


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The table as its generator writes it now, from new ngspice runs.

    The committed table's N fingers are fitted in the first round, which saves the rounds that find them.
    """
    folder = tmp_path_factory.mktemp("fit")
    known = [entry["finger_um"] for entry in json.loads(TABLE.read_text())["devices"] if entry["kind"] == "n"]
    fit.generate(folder / "table.json", runs=folder / "runs", start=known)
    return json.loads((folder / "table.json").read_text()) | {"runs": folder / "runs"}


@pytest.fixture(scope="module")
def committed():
    return json.loads(TABLE.read_text())


def by_finger(data):
    return {(entry["kind"], entry["finger_um"]): entry for entry in data["devices"]}


def test_committed_table_is_what_its_generator_writes(fresh, committed):
    assert {key: value for key, value in fresh.items() if key not in ("devices", "runs")} == \
        {key: value for key, value in committed.items() if key != "devices"}
    assert sorted(by_finger(fresh)) == sorted(by_finger(committed))
    for key, entry in by_finger(fresh).items():
        old = by_finger(committed)[key]
        for name in ("slope", "dibl", "factor", "vt0_v", "specific_a_per_um"):
            assert entry[name] == pytest.approx(old[name], rel=1e-4, abs=1e-6), f"{key} {name}"


def test_fresh_fit_reproduces_each_device_at_three_bias_points(fresh):
    for (kind, finger), entry in by_finger(fresh).items():
        assert len(entry["checks"]) == 3
        for check in entry["checks"]:
            assert abs(check["error_pct"]) <= LIMIT_PCT, f"{kind} {finger} um at {check}"


def test_committed_parameters_reproduce_the_new_simulation(fresh):
    table = read_table(TABLE)
    for (kind, finger), entry in by_finger(fresh).items():
        params = table.lookup(kind, finger, tolerance=0)
        for check in entry["checks"]:
            # checks are written with a pfet's signs reversed, and current() takes its voltages as they are
            sign = 1 if kind == "n" else -1
            model = sign * params.current(*(sign * check[name] for name in ("vg", "vs", "vd", "vb")), finger,
                                          table.kelvin, number=True)
            assert abs(model / check["simulated_a"] - 1) <= LIMIT_PCT / 100, f"{kind} {finger} um at {check}"


def test_check_points_are_the_stage_biases_at_the_balance(committed):
    for entry in committed["devices"]:
        points = [(round(c["vg"], 3), round(c["vs"], 3), round(c["vd"], 3), round(c["vb"], 3)) for c in entry["checks"]]
        assert points == [(0.03, 0.0, 0.014, 0.0), (0.03, 0.014, 0.06, 0.0), (0.03, 0.014, 0.03, 0.03)]


def test_table_holds_every_drawn_finger(committed):
    fingers = by_finger(committed)
    for plan in PLANS.values():
        for _, _, width in plan.values():
            assert ("p", width / 1000) in fingers
    for variant in ("st", "stb"):
        assert ("n", load(variant).devices["n0"].finger / 1000) in fingers


def test_fit_covers_the_supply_of_the_balance(committed):
    assert all(entry["fit_range_v"] == pytest.approx(0.06) for entry in committed["devices"])


def test_reference_form_misses_the_kit(fresh):
    """The reference's own current (dibl 0, m 1) fitted to the same runs misses the pfets and the balance."""
    table = read_table(TABLE)
    entries = [entry_of_run(fresh["runs"] / f"{entry['kind']}{entry['finger_um']:g}", entry["kind"],
                            MODEL[entry["kind"]], entry["finger_um"], table.kelvin, reference=True)
               for entry in fresh["devices"]]
    worst = max(abs(check["error_pct"]) for entry in entries if entry["kind"] == "p" for check in entry["checks"])
    assert worst > LIMIT_PCT
    reference = ParameterTable({key: value for key, value in fresh.items() if key != "runs"} | {"devices": entries},
                               "reference form")
    figures = balance_figures()
    for variant in ("st", "stb"):
        for plan in PLANS:
            assert (variant, plan) in figures, f"doc/sizing.md gives no trip-point balance of {variant} {plan}"
            assert not agree(acm_solution(load(variant), plan, reference)["unit_um"], figures[(variant, plan)][1])


# ARGUMENTS OF THE GENERATOR

def test_generator_help_exits_0(capsys):
    assert fit.main(["--help"]) == 0
    assert "usage: python -m ulvro.fit" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [["--bogus"], ["a.json", "b.json"], ["a.json", "-x"]])
def test_generator_refuses_other_arguments(argv, capsys):
    assert fit.main(argv) == 2
    assert "usage: python -m ulvro.fit" in capsys.readouterr().err
