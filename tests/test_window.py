import json
import os
import shutil

import pytest

from mantle import magic
from mantle.ngspice import read_columns
from startup_waves import NETS
from ulvro import window
from ulvro.sizes import load
from ulvro.balance import BalanceError, plan_sizes
from ulvro.window import Point, Window, WindowError, margins, sweep, widest, windows

STARTS = {20: False, 30: True, 40: True, 50: False, 60: True, 70: True, 80: True, 90: False}


# THE SWEEP
def test_sweep_ends_on_both_limits_in_steps_of_at_most_ten_percent():
    widths = sweep()
    assert widths[0] == 20 and widths[-1] == pytest.approx(200, rel=1e-12)
    steps = [b / a for a, b in zip(widths, widths[1:])]
    assert max(steps) <= 1.1 and min(steps) > 1.09


@pytest.mark.parametrize("low, high, step", [(20, 20, 1.1), (0, 200, 1.1), (20, 200, 1.0)])
def test_sweep_that_cannot_be_made_fails(low, high, step):
    with pytest.raises(WindowError):
        sweep(low, high, step)


# THE WINDOW FINDER
def test_two_windows_with_the_stuck_widths_beside_them():
    assert windows(STARTS.items()) == [Window(30, 40, 20, 50), Window(60, 80, 50, 90)]


def test_widths_in_descending_order_give_the_same_windows():
    assert windows(sorted(STARTS.items(), reverse=True)) == windows(STARTS.items())


def test_window_at_either_end_of_the_sweep_has_no_stuck_width_there():
    assert windows([(20, True), (30, True), (40, False)]) == [Window(20, 30, None, 40)]
    assert windows([(20, False), (30, True), (40, True)]) == [Window(30, 40, 20, None)]
    assert windows([(20, True), (30, True)]) == [Window(20, 30, None, None)]


def test_a_single_width_is_a_window_of_no_width():
    (found,) = windows([(20, False), (30, True), (40, False)])
    assert found.width == 0 and found.centre == 30


def test_sweep_with_no_window():
    assert windows([(20, False), (30, False)]) == []
    assert widest([]) is None


@pytest.mark.parametrize("order", [1, -1], ids=["narrow first", "wide first"])
def test_widest_of_two_unequal_windows_in_either_order(order):
    narrow, wide = Window(30, 40, 20, 50), Window(60, 80, 50, 90)
    assert widest([narrow, wide][::order]) is wide


def test_equally_wide_windows_give_the_lower_one_in_either_order():
    low, high = Window(30, 40, 20, 50), Window(60, 70, 50, 90)
    assert widest([low, high]) is low and widest([high, low]) is low


def test_one_width_twice_fails():
    with pytest.raises(WindowError, match="twice"):
        windows([(20, True), (20, False)])


# MARGINS OF A BALANCE
def test_margins_inside_and_outside_a_window():
    inside = margins(Window(50, 60, 45, 65), 55)
    assert inside["low_pct"] == pytest.approx(100 * 5 / 55) and inside["high_pct"] == pytest.approx(100 * 5 / 55)
    under = margins(Window(50, 60, 45, 65), 25)
    assert under["low_pct"] == pytest.approx(-100) and under["high_pct"] > 0


# THE STUDY'S RING AND DECK
def test_plan_sizes_take_the_plan_the_unit_and_the_ratio():
    found = plan_sizes(load("st"), "one_6p72_3p36", 57.5, (1, 1, 1))
    assert [found.devices[n].units for n in ("n0", "n1", "n2")] == [1, 1, 1]
    assert found.devices["n0"].finger * found.devices["n0"].fingers_per_unit == 57500
    assert (found.devices["p0"].finger, found.devices["p1"].finger) == (6720, 3360)


@pytest.mark.parametrize("ratio", [(2, 1), (0, 1, 1), (2.0, 1, 1), (True, 1, 1)])
def test_plan_sizes_refuse_a_bad_ratio(ratio):
    with pytest.raises(BalanceError, match="N0:N1:N2"):
        plan_sizes(load("st"), "one_6p72_3p36", 57.5, ratio)


def test_deck_takes_the_corner_the_supply_and_a_longer_cap(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = window.deck_text(Point("st", "four_3p36", (2, 1, 1), 50.0, "sf", 0.09, 4.0))
    lines = text.splitlines()
    assert lines[1] == ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice sf"
    assert ".param vdd=0.09" in lines and "let cap = 4" in lines and window.CAP_LINE not in lines


def test_deck_without_its_cap_line_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(WindowError, match="let cap"):
        window.deck_text(Point("st", "four_3p36", (2, 1, 1), 50.0, "sf"), "title\nlet cap = 1\n" + window.KICK_LINE)


# ONE RUN OF THE BENCH AGAINST A HAND READING OF ITS WAVEFORM
@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    root = tmp_path_factory.mktemp("window-run")
    sizes = load("st")
    unit = window.drawn_unit(sizes, 55)
    point = Point("st", "one_6p72_3p36", (2, 1, 1), unit, "tt")
    figures = window.run_point(point, sizes, root)
    return point.folder(root), figures


def test_run_of_the_classic_ring_at_tt_starts(tt_run):
    _, figures = tt_run
    assert figures["started"] == 1


def test_frequency_and_swing_against_a_hand_reading(tt_run):
    folder, figures = tt_run
    counts = dict(line.split() for line in (folder / "startup.meas").read_text().splitlines())
    tw, vh = float(counts["tw"]), float(counts["vh"])
    columns = read_columns(folder / "startup.dat", ["time", "v(o7)", "v(vdd)"] + [f"v({n})" for n in NETS])
    time, o7 = columns["time"], columns["v(o7)"]
    # the period from two rising crossings of VDD/2 on o7, each by interpolation between its two samples
    rises = rises_after(time, o7, vh, tw)
    hand_hz = 1 / (rises[1] - rises[0])
    assert figures["freq_hz"] == pytest.approx(hand_hz, rel=0.02)
    # the least peak-to-peak over the nets, from the samples at and after the window's start
    vdd = max(columns["v(vdd)"])
    least = min(max(v for t, v in zip(time, columns[f"v({n})"]) if t >= tw) -
                min(v for t, v in zip(time, columns[f"v({n})"]) if t >= tw) for n in NETS)
    assert figures["swing_ratio"] == pytest.approx(least / vdd, rel=1e-6)


def rises_after(time, values, level, start):
    found = []
    for k in range(1, len(time)):
        if time[k] > start and values[k - 1] <= level < values[k]:
            found.append(time[k - 1] + (time[k] - time[k - 1]) * (level - values[k - 1]) / (values[k] - values[k - 1]))
    return found


def test_frequency_agreement_against_a_hand_reading(tt_run):
    folder, figures = tt_run
    counts = dict(line.split() for line in (folder / "startup.meas").read_text().splitlines())
    columns = read_columns(folder / "startup.dat", ["time", "v(o1)"])
    rises = [t for t in rises_after(columns["time"], columns["v(o1)"], float(counts["vh"]), float(counts["tw"]))]
    hand_hz = (len(rises) - 1) / (rises[-1] - rises[0])
    meas_hz = float(counts["freq_meas"])
    assert figures["freq_agree_pct"] == pytest.approx(100 * abs(meas_hz - hand_hz) / hand_hz, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_nearest_window_holds_the_balance_or_has_the_closest_edge(order):
    low, high = Window(30, 40, 20, 50), Window(60, 80, 50, 90)
    assert window.nearest([low, high][::order], 65) is high
    assert window.nearest([low, high][::order], 45) is low  # 11.1% over 40 against 33.3% under 60
    assert window.nearest([low, high][::order], 55) is high  # 9.1% under 60 against 27% over 40
    assert window.nearest([], 55) is None


# THE MERGED FORM OF THE RING THAT THE STUDY RUNS
def test_merged_ring_holds_each_device_once_with_its_finger_count():
    sizes = plan_sizes(load("stb"), "eight_1p68", 20, (2, 1, 1))
    text = window.merged(window.ring(sizes))
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 13 * 6
    stage = {line.split()[0]: line for line in lines if line.startswith("XM7_")}
    assert stage["XM7_N0"].endswith("W=2.5 L=0.5 m=16") and stage["XM7_P1"].endswith("W=1.68 L=0.5 m=2")
    assert stage["XM7_N0"].split()[1:5] == ["vss", "o6", "x7", "o6"]


def test_merged_ring_refuses_fingers_of_one_device_on_other_nets():
    text = "X1_N0_1 a g b vss nfet W=1 L=0.5\nX1_N0_2 a g c vss nfet W=1 L=0.5\n"
    with pytest.raises(WindowError, match="do not share"):
        window.merged(text)


def test_merged_ring_refuses_a_line_that_is_no_finger():
    with pytest.raises(WindowError, match="numbered finger"):
        window.merged("X1_N0 a g b vss nfet W=1 L=0.5\n")


def test_merged_and_typed_rings_give_the_same_figures(tmp_path, monkeypatch):
    """The classic ring at tt, run once as typed and once merged: the same circuit, so the same figures."""
    sizes = load("st")
    point = Point("st", "one_6p72_3p36", (2, 1, 1), window.drawn_unit(sizes, 55), "tt")
    merged = window.run_point(point, sizes, tmp_path / "merged")
    monkeypatch.setattr(window, "merged", lambda text: text)
    typed = window.run_point(point, sizes, tmp_path / "typed")
    assert typed["started"] == merged["started"] == 1
    for name in ("freq_hz", "swing_ratio", "supply_ua"):
        assert typed[name] == pytest.approx(merged[name], rel=1e-3)


@pytest.mark.parametrize("kick, line", [(("o7", 1), "Ikick 0 o7 PULSE(0 100p 10u 1n 1n 10u 1)"),
                                        (("o1", -1), "Ikick 0 o1 PULSE(0 -100p 10u 1n 1n 10u 1)")])
def test_deck_takes_another_kick(monkeypatch, kick, line):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    lines = window.deck_text(Point("st", "four_3p36", (2, 1, 1), 50.0, "sf", kick=kick)).splitlines()
    assert line in lines and window.KICK_LINE not in lines
    assert Point("st", "four_3p36", (2, 1, 1), 50.0, "sf", kick=kick).folder().name != \
        Point("st", "four_3p36", (2, 1, 1), 50.0, "sf").folder().name


def test_deck_without_its_kick_line_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(WindowError, match="Ikick"):
        window.deck_text(Point("st", "four_3p36", (2, 1, 1), 50.0, "sf"), "title\n" + window.CAP_LINE + "\n")


def test_run_key_ignores_comments_and_nothing_else():
    deck = "title\n* a comment\nVdd vdd 0 1\n"
    assert window.run_key(deck, "X1 a b\n") == window.run_key(deck.replace("a comment", "another"), "X1 a b\n")
    assert window.run_key(deck, "X1 a b\n") != window.run_key(deck.replace("0 1", "0 2"), "X1 a b\n")
    assert window.run_key(deck, "X1 a b\n") != window.run_key(deck, "X1 a c\n")


# ARGUMENTS
def test_help_exits_0(capsys):
    with pytest.raises(SystemExit) as stop:
        window.main(["--help"])
    assert stop.value.code == 0
    assert "usage: python -m ulvro.window" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [["nokit"], ["st", "--bogus"], ["st", "--jobs", "0"], ["st", "--fingers", "0"],
                                  ["st", "--supplies"], ["st", "--kicks", "--plans", "a,b", "--unit", "50"],
                                  ["st", "--supplies", "--kicks", "--plans", "four_3p36", "--unit", "50"],
                                  ["st", "--ratio", "2:1"]])
def test_refused_arguments_exit_2(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        window.main(argv)
    assert stop.value.code == 2
    assert "usage" in capsys.readouterr().err


def test_unknown_plan_fails_before_any_run(no_runs, capsys):
    with pytest.raises(SystemExit) as stop:
        window.main(["st", "--plans", "nokit"])
    assert stop.value.code == 2
    assert "no finger plan 'nokit'" in capsys.readouterr().err
    assert not no_runs.exists()


# BAD INPUT STOPS BEFORE THE FIRST RUN
@pytest.fixture
def no_runs(monkeypatch, tmp_path):
    """The run folder in tmp_path, and every way to ngspice failing the test if taken."""
    def called(*arguments, **keywords):
        pytest.fail("ngspice was called")

    runs = tmp_path / "window-run"
    monkeypatch.setattr(window, "RUNS", runs)
    monkeypatch.setattr(window, "run", called)
    monkeypatch.setattr(window, "dc_balance", called)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    return runs


def refused(argv, code, capsys):
    """The exit status and message of a command that must stop with code."""
    try:
        status = window.main(argv)
    except SystemExit as stop:
        status = stop.code
    error = capsys.readouterr().err
    assert status == code, error
    return error


KICK_STUDY = ["st", "--kicks", "--plans", "one_6p72_3p36"]


@pytest.mark.parametrize("plans", ["", ",", ",,"])
def test_plans_that_name_no_plan_exit_2(plans, no_runs, capsys):
    assert "names no finger plan" in refused(["st", "--plans", plans], 2, capsys)
    assert not no_runs.exists()


def test_plan_named_twice_exits_2(no_runs, capsys):
    assert "names the finger plan four_3p36 twice" in refused(["st", "--plans", "four_3p36,four_3p36"], 2, capsys)
    assert not no_runs.exists()


@pytest.mark.parametrize("study", ["--supplies", "--kicks"])
@pytest.mark.parametrize("unit", ["nan", "inf", "-inf", "0", "-50"])
def test_unit_that_is_no_finite_width_exits_2(study, unit, no_runs, capsys):
    argv = ["st", study, "--plans", "one_6p72_3p36", f"--unit={unit}"]
    assert "--unit must be a finite width in um above 0" in refused(argv, 2, capsys)
    assert not no_runs.exists()


@pytest.mark.parametrize("extra, words", [
    (["--unit", "108.1", "--fingers", "1000"], "n puts 3000 fingers in one row, over the 256"),
    (["--unit", "0.3"], "finger_um 0.075 um is under difftap.2"),
    (["--unit", "1.66"], "finger_um 0.415 um is under difftap.2"),
    (["--unit", "4040.02"], "finger_um 1010.005 um is wider than 1010 um"),
    (["--unit", "1e300"], "um is wider than 1010 um"),
    (["--unit", "108.1", "--ratio", "63:1:1"], "n puts 260 fingers in one row, over the 256"),
])
def test_sizes_that_cannot_be_drawn_exit_1_before_any_run(extra, words, no_runs, capsys):
    error = refused(KICK_STUDY + extra, 1, capsys)
    assert error.startswith("ulvro.window: ") and words in error and "Traceback" not in error
    assert not no_runs.exists()


@pytest.mark.parametrize("extra", [["--unit", "1.68"], ["--unit", "4040"], ["--unit", "2020", "--fingers", "2"],
                                   ["--unit", "108.1", "--ratio", "62:1:1"]])
def test_sizes_just_inside_every_bound_go_on_to_the_first_run(extra, no_runs):
    with pytest.raises(pytest.fail.Exception, match="ngspice was called"):
        window.main(KICK_STUDY + extra + ["--jobs", "1"])


def test_sweep_with_fingers_under_the_least_width_exits_1_before_any_run(no_runs, capsys):
    error = refused(["st", "--plans", "one_6p72_3p36", "--fingers", "60"], 1, capsys)
    assert "under difftap.2" in error
    assert not no_runs.exists()


@pytest.mark.parametrize("corners", ["xx", "", ",", "tt,xx", "TT", "../../../../../escape/x", "tt/../../x"])
def test_corner_that_is_not_the_kits_is_refused_before_any_run(corners, no_runs, tmp_path, capsys):
    error = refused(KICK_STUDY + ["--unit", "108.1", "--corners", corners], 2, capsys)
    assert "corner" in error
    assert not no_runs.exists()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("corners", ["fs,fs", "sf,fs,sf"])
def test_corner_named_twice_is_refused(corners, no_runs, capsys):
    assert "twice" in refused(KICK_STUDY + ["--unit", "108.1", "--corners", corners], 2, capsys)
    assert not no_runs.exists()


@pytest.mark.parametrize("what, value", [("variant", "../x"), ("plan", "../x"), ("corner", "../x"), ("corner", "")])
def test_point_refuses_a_folder_part_it_does_not_know(what, value):
    parts = {"variant": "st", "plan": "four_3p36", "corner": "sf", **{what: value}}
    with pytest.raises(WindowError, match="no "):
        Point(parts["variant"], parts["plan"], (2, 1, 1), 50.0, parts["corner"])


@pytest.mark.parametrize("extra", [["--unit", "108.1"], ["--corners", "sf"], ["--corners", "tt", "--unit", "50"]])
def test_unit_and_corners_without_their_study_exit_2(extra, no_runs, capsys):
    assert "go with --supplies or --kicks" in refused(["st", "--plans", "one_6p72_3p36"] + extra, 2, capsys)
    assert not no_runs.exists()


# THE REPORT, CHECKED BEFORE THE FIRST RUN
STUDIES = {"sweep": ["st", "--plans", "one_6p72_3p36"], "kicks": KICK_STUDY + ["--unit", "108.1"]}
REPORTS = {
    "folder is a file": ("file/report.md", "{tmp}/file is not a folder"),
    "report is a folder": ("folder", "it is a folder"),
    "folder under a file": ("file/deeper/report.md", "{tmp}/file is not a folder"),
}


@pytest.mark.parametrize("study", STUDIES)
@pytest.mark.parametrize("case", REPORTS)
def test_report_that_cannot_be_written_exits_1_before_any_run(study, case, no_runs, tmp_path, capsys):
    (tmp_path / "file").write_text("older\n")
    (tmp_path / "folder").mkdir()
    name, reason = REPORTS[case]
    report = tmp_path / name
    error = refused(STUDIES[study] + ["--report", str(report)], 1, capsys)
    assert error == f"ulvro.window: cannot write {report}: {reason.format(tmp=tmp_path)}\n"
    assert not no_runs.exists()
    assert (tmp_path / "file").read_text() == "older\n" and list((tmp_path / "folder").iterdir()) == []


@pytest.mark.parametrize("study", STUDIES)
@pytest.mark.parametrize("report", ["", " ", "out/"])
def test_report_that_names_no_file_exits_2(study, report, no_runs, capsys):
    assert f"--report must name a file, not {report!r}" in refused(STUDIES[study] + ["--report", report], 2, capsys)
    assert not no_runs.exists()


def test_report_that_fails_after_the_study_is_named_and_no_temporary_file_is_left(monkeypatch, tmp_path, capsys):
    report = tmp_path / "out" / "report.md"

    def study(*arguments, **keywords):
        (tmp_path / "out").write_text("made while the study ran\n")
        return {"one_6p72_3p36": {"points": {}, "balance": 60.0, "windows": []}}

    monkeypatch.setattr(window, "study", study)
    error = refused(["st", "--plans", "one_6p72_3p36", "--report", str(report)], 1, capsys)
    assert error == f"ulvro.window: cannot write {report}: {tmp_path}/out is not a folder\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


# A CACHED RUN CUT SHORT
FIGURES = {"swing_ratio": 0.97, "started": 1, "freq_hz": 500.0}


@pytest.fixture
def cached_point(monkeypatch, tmp_path):
    """A point whose run is counted, not simulated, and its figures file."""
    ran = []
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(window, "run", lambda deck, folder: ran.append(folder))
    monkeypatch.setattr(window, "measure", lambda folder: dict(FIGURES))
    sizes = load("st")
    point = Point("st", "one_6p72_3p36", (1, 1, 1), window.drawn_unit(sizes, 108.1), "sf")
    done = point.folder(tmp_path) / "figures.json"
    assert window.run_point(point, sizes, tmp_path) == FIGURES and len(ran) == 1
    return point, sizes, done, ran


def test_intact_cached_figures_are_read_without_a_run(cached_point, tmp_path):
    point, sizes, done, ran = cached_point
    assert window.run_point(point, sizes, tmp_path) == FIGURES and len(ran) == 1


@pytest.mark.parametrize("garble", ["cut short", "empty", "not an object", "no figures", "figures without started",
                                    "another key", "not UTF-8"])
def test_cached_figures_cut_short_or_garbled_are_run_again(garble, cached_point, tmp_path):
    point, sizes, done, ran = cached_point
    whole = done.read_text()
    kept = json.loads(whole)
    text = {
        "cut short": whole[:len(whole) // 2],
        "empty": "",
        "not an object": "[1, 2]\n",
        "no figures": json.dumps({"key": kept["key"]}),
        "figures without started": json.dumps({"key": kept["key"], "figures": {"swing_ratio": 0.97}}),
        "another key": json.dumps({"key": "0" * 64, "figures": FIGURES}),
    }.get(garble)
    if text is None:
        done.write_bytes(b"\xff\xfe" + whole.encode())
    else:
        done.write_text(text)
    assert window.run_point(point, sizes, tmp_path) == FIGURES and len(ran) == 2
    assert json.loads(done.read_text()) == kept


# JOBS
def test_default_jobs_are_the_usable_cores_not_the_machines_count(monkeypatch):
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 2, 5}, raising=False)
    assert window.usable_cores is magic.usable_cores
    assert window.parser().parse_args(["st"]).jobs == 3


# THE SWEEP AND ITS BISECTION, WITH A RING THAT STARTS FROM 50.3 TO 80.6 UM AT EVERY CORNER
def test_study_bisects_each_edge_to_one_um(monkeypatch):
    ran = []

    def run_all(points, sizes, jobs):
        ran.extend(points)
        return {point: {"started": int(50.3 <= point.unit <= 80.6), "swing_ratio": 1.0} for point in points}

    monkeypatch.setattr(window, "run_all", run_all)
    monkeypatch.setattr(window, "dc_balance", lambda sizes, plans, folder: {p: {"unit_um": 60.0} for p in plans})
    found = window.study("st", ["one_6p72_3p36"], (1, 1, 1), 1, fingers=4)["one_6p72_3p36"]
    (only,) = found["windows"]
    assert only.below < 50.3 <= only.low and only.low - only.below <= window.EDGE
    assert only.high <= 80.6 < only.above and only.above - only.high <= window.EDGE
    assert found["balance"] == 60.0
    # tt, ss and ff only where both sf and fs started
    for point in ran:
        if point.corner not in window.FIRST:
            assert 50.3 <= point.unit <= 80.6


@pytest.mark.parametrize("fingers", [0, 2.0, True])
def test_plan_sizes_refuse_a_bad_finger_count(fingers):
    with pytest.raises(BalanceError, match="N fingers per unit"):
        plan_sizes(load("st"), "one_6p72_3p36", 57.5, (1, 1, 1), fingers)


def test_report_names_the_widest_of_two_windows():
    found = {"four_3p36": {"points": {}, "balance": 65.0,
                           "windows": [Window(30, 40, 20, 50), Window(60, 80, 50, 90)]}}
    text = window.report("st", (2, 1, 1), 2, found)
    assert "The widest is 60.000 to 80.000 um." in text
    assert "It lies inside the window 60.000 to 80.000 um" in text
