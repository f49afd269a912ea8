import re

import pytest

from mantle.waveform import crossings
from startup_waves import NETS, VDD, write_run
from ulvro import startup
from ulvro.startup import StartupError, measure

FULL = VDD  # peak-to-peak of a net that swings rail to rail


# FLAT AND WEAK RINGS
def test_flat_waveform_is_a_stuck_ring_with_no_swing(tmp_path):
    write_run(tmp_path, flat=True)
    found = measure(tmp_path)
    assert found["started"] == 0
    assert found["swing_ratio"] == 0
    assert "freq_hz" not in found and "freq_agree_pct" not in found


def test_one_net_at_a_quarter_swing_among_twelve_full_ones(tmp_path):
    write_run(tmp_path, swings={"o7": FULL / 4})
    found = measure(tmp_path)
    assert found["swing_ratio"] == pytest.approx(0.25, abs=1e-3)
    assert found["started"] == 0


def test_full_ring_starts(tmp_path):
    write_run(tmp_path)
    found = measure(tmp_path)
    assert found["started"] == 1
    assert found["swing_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert found["freq_hz"] == pytest.approx(1000, rel=1e-3)


@pytest.mark.parametrize("ratio, started", [(0.599, 0), (0.601, 1)], ids=["just under 0.6", "just over 0.6"])
def test_start_swing_limit(tmp_path, ratio, started):
    write_run(tmp_path, swings={"o3": ratio * FULL})
    found = measure(tmp_path)
    assert found["swing_ratio"] == pytest.approx(ratio, abs=2e-4)
    assert found["started"] == started


# TIME STEPS IN THE WINDOW: AT MOST 2 US, OR AT LEAST 100 STEPS A PERIOD
@pytest.mark.parametrize("step, passes", [(19.9e-6, True), (20.1e-6, False)],
                         ids=["just under 1/100 of the period", "just over 1/100 of the period"])
def test_slow_ring_needs_a_hundred_steps_a_period(tmp_path, step, passes):
    write_run(tmp_path, period=2e-3, end=16e-3, step=step)
    if passes:
        assert measure(tmp_path)["freq_hz"] == pytest.approx(500, rel=1e-3)
    else:
        with pytest.raises(StartupError, match="over 2e-06 s and over 1/100 of its period"):
            measure(tmp_path)


@pytest.mark.parametrize("step, passes", [(1.999e-6, True), (2.01e-6, False)],
                         ids=["just under 2 us", "just over 2 us"])
def test_fast_ring_may_take_steps_of_2_us(tmp_path, step, passes):
    write_run(tmp_path, period=50e-6, end=400e-6, step=step, t0=2e-6)
    if passes:
        assert measure(tmp_path)["freq_hz"] == pytest.approx(20000, rel=1e-2)
    else:
        with pytest.raises(StartupError, match="steps by up to 2.01e-06 s"):
            measure(tmp_path)


# ORDER OF THE NETS
def test_columns_in_another_order_give_the_same_figures(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    swings = {"o5": FULL / 2}
    write_run(tmp_path / "a", swings=swings)
    write_run(tmp_path / "b", swings=swings, order=list(reversed(NETS)))
    assert measure(tmp_path / "a") == measure(tmp_path / "b")


@pytest.mark.parametrize("weak, other", [("o2", "o11"), ("o11", "o2")])
def test_the_weakest_net_sets_the_swing_wherever_it_lies(tmp_path, weak, other):
    write_run(tmp_path, swings={weak: 0.3 * FULL, other: 0.7 * FULL})
    assert measure(tmp_path)["swing_ratio"] == pytest.approx(0.3, abs=1e-3)


# SUPPLY CURRENT
def test_supply_current_is_the_average_in_microamps(tmp_path):
    write_run(tmp_path, current=-6.5e-9)
    assert measure(tmp_path)["supply_ua"] == pytest.approx(0.0065, rel=1e-9)


# FREQUENCY AGREEMENT
def test_agreement_of_two_readings_of_one_waveform(tmp_path):
    write_run(tmp_path)
    assert measure(tmp_path)["freq_agree_pct"] < 0.01


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_meas_frequency_off_by_a_factor_of_two_breaks_the_one_percent_row(tmp_path, factor):
    counts = write_run(tmp_path)
    write_run(tmp_path, counts_change={"freq_meas": counts["freq_meas"] * factor})
    assert measure(tmp_path)["freq_agree_pct"] > 1


# DECK AND WAVEFORM THAT DISAGREE
@pytest.mark.parametrize("change, message", [
    ({"vh": VDD / 2 + 2e-4}, "counted crossings of"),
    ({"least": 11}, "counted 11 crossings"),
    ({"tw": None, "pulses": None, "freq_meas": None}, "frequency is missing"),
    ({"tend": 0.004}, "the deck ended at"),
    ({"window": 12}, "0 < window < count"),
])
def test_deck_and_waveform_that_disagree_fail(tmp_path, change, message):
    write_run(tmp_path, counts_change=change)
    with pytest.raises(StartupError, match=message):
        measure(tmp_path)


def test_window_start_just_past_its_agreement_fails(tmp_path):
    counts = write_run(tmp_path)
    write_run(tmp_path, counts_change={"tw": counts["tw"] + 1.01 * startup.TW_AGREEMENT * counts["tend"]})
    with pytest.raises(StartupError, match="window starts at"):
        measure(tmp_path)


def test_stuck_ring_with_a_meas_frequency_fails(tmp_path):
    write_run(tmp_path, flat=True, counts_change={"tw": 0.001, "pulses": 1, "freq_meas": 1000})
    with pytest.raises(StartupError, match="frequency is given"):
        measure(tmp_path)


# MISSING AND GARBLED FILES
@pytest.mark.parametrize("name", ["startup.dat", "startup.meas"])
def test_missing_file_fails(tmp_path, name, capsys):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(StartupError, match="no such file"):
        measure(tmp_path)
    assert startup.main([str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert "no such file" in out.err and "started" not in out.out


@pytest.mark.parametrize("name, text, message", [
    ("startup.meas", "t0 2e-05\ncount twelve\n", "not a number"),
    ("startup.meas", "t0 2e-05 7\n", "not one known name"),
    ("startup.meas", "t0 2e-05\nt0 2e-05\n", "a second time"),
    ("startup.meas", "t0 2e-05\n", "has no count"),
    ("startup.meas", "", "has no t0"),
    ("startup.dat", "time v(o1)\n0 0\n", "has no column"),
])
def test_garbled_file_fails(tmp_path, name, text, message):
    write_run(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(StartupError, match=message):
        measure(tmp_path)


def test_garbled_waveform_row_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StartupError, match="not a number"):
        measure(tmp_path)


def test_waveform_row_written_twice_fails_naming_the_file_and_line(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines.insert(41, lines[40])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StartupError, match=re.escape(f"{path}: line 42 does not rise in time")):
        measure(tmp_path)


def test_run_folder_must_be_given(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_printed_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert startup.main([str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["swing_ratio", "started", "pulses", "freq_hz", "supply_ua", "freq_agree_pct"]


# A CROSSING ON THE STEP ACROSS T0
def test_crossing_on_the_step_across_t0_counts_for_the_stop_and_not_for_the_window(tmp_path):
    # samples at 20 and 25 us, t0 at 22 us, o13 rising through VDD/2 at 21 us
    write_run(tmp_path, t0=22e-6, phases={"o13": 0.021})
    waves = startup.read_waves(tmp_path / "startup.dat")
    first = crossings(waves["time"], waves["o13"], VDD / 2, 22e-6)[0][0]
    assert 20e-6 < first < 22e-6
    found = measure(tmp_path)  # its window start agrees with the deck's, read by interpolated time
    assert found["started"] == 1
    assert found["freq_hz"] == pytest.approx(1000, rel=1e-3)


def test_window_start_read_with_the_stop_rule_fails(tmp_path):
    # the same run with the window taken from the step rule: o13's sixth crossing comes half a period early
    counts = write_run(tmp_path, t0=22e-6, phases={"o13": 0.021})
    early = counts["tw"] - 0.5e-3
    write_run(tmp_path, t0=22e-6, phases={"o13": 0.021}, counts_change={"tw": early})
    with pytest.raises(StartupError, match="window starts at"):
        measure(tmp_path)


@pytest.mark.parametrize("argv, status", [(["--help"], 0), (["-x"], 2), (["a", "b"], 2)])
def test_arguments(argv, status, capsys):
    assert startup.main(argv) == status
    out = capsys.readouterr()
    assert "usage: python -m ulvro.startup" in (out.out if status == 0 else out.err)


@pytest.mark.parametrize("offset, passes", [(0.98e-4, True), (1.02e-4, False)])
def test_deck_half_supply_just_inside_and_just_past_its_agreement(tmp_path, offset, passes):
    write_run(tmp_path, counts_change={"vh": VDD / 2 + offset})
    if passes:
        assert measure(tmp_path)["started"] == 1
    else:
        with pytest.raises(StartupError, match="counted crossings of"):
            measure(tmp_path)


@pytest.mark.parametrize("factor, passes", [(1 + 0.98e-3, True), (1 + 1.02e-3, False)])
def test_deck_end_just_inside_and_just_past_its_agreement(tmp_path, factor, passes):
    counts = write_run(tmp_path)
    write_run(tmp_path, counts_change={"tend": counts["tend"] * factor})
    if passes:
        assert measure(tmp_path)["started"] == 1
    else:
        with pytest.raises(StartupError, match="the deck ended at"):
            measure(tmp_path)


# HIGHER MODES
def test_three_pulses_before_one_delay_the_window_until_one(tmp_path):
    counts = write_run(tmp_path, end=12e-3, higher=(3e-3, 3))
    assert counts["t1"] >= 3e-3
    found = measure(tmp_path)
    assert found["pulses"] == 1
    assert found["started"] == 1
    assert found["freq_hz"] == pytest.approx(1000, rel=1e-3)


def test_three_pulses_before_one_counted_from_a_sample_in_three_pulses_fail(tmp_path):
    counts = write_run(tmp_path, end=12e-3, higher=(3e-3, 3))
    write_run(tmp_path, end=12e-3, higher=(3e-3, 3), counts_change={"t1": 25e-6})
    with pytest.raises(StartupError, match="where the waveform holds 3 pulses"):
        measure(tmp_path)
    assert counts["t1"] >= 3e-3


@pytest.mark.parametrize("until, message", [(0.5e-3, None), (1.6e-3, "before the ring first ran with one pulse")],
                         ids=["one pulse before the window", "three pulses at its start"])
def test_window_counted_from_the_kick_must_start_after_one_pulse(tmp_path, until, message):
    # in three pulses until 0.5 ms the kick's count reaches its sixth crossing at about 2 ms, after the mode
    # drops to one; in three pulses until 1.6 ms it reaches it at about 1 ms, in three pulses
    ring = tmp_path / "ring"
    ring.mkdir()
    write_run(ring, end=12e-3, higher=(until, 3))
    waves = startup.read_waves(ring / "startup.dat")
    found = {net: crossings(waves["time"], waves[net], VDD / 2, 20e-6) for net in NETS}
    tw = max(found[net][5][0] for net in NETS)
    rises = [t for t, sense in found["o1"] if sense > 0 and t >= tw]
    write_run(tmp_path, end=12e-3, higher=(until, 3), counts_change={
        "t1": 20e-6, "least": 12, "tw": tw, "pulses": 1, "freq_meas": 2 / (rises[2] - rises[0])})
    if message:
        with pytest.raises(StartupError, match=message):
            measure(tmp_path)
    else:
        assert measure(tmp_path)["pulses"] == 1


def test_ring_in_three_pulses_at_the_cap_is_reported_in_that_mode_and_not_started(tmp_path, capsys):
    counts = write_run(tmp_path, higher=(1, 3))
    assert counts["least"] == 0 and "tw" not in counts
    found = measure(tmp_path)
    assert found["pulses"] == 3
    assert found["started"] == 0
    assert found["swing_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert "freq_hz" not in found and "freq_agree_pct" not in found
    assert startup.main([str(tmp_path)]) == 0
    assert "pulses = 3" in capsys.readouterr().out


def test_window_of_three_pulses_given_by_the_deck_is_not_a_start(tmp_path):
    # a deck that took a window in the three-pulse mode: its figures are refused, never printed as a start
    ring = tmp_path / "ring"
    ring.mkdir()
    counts = write_run(ring, end=8e-3)
    write_run(tmp_path, higher=(1, 3), counts_change={
        "t1": 25e-6, "least": 12, "tw": counts["tw"], "pulses": 1, "freq_meas": 3000})
    with pytest.raises(StartupError, match="pulses"):
        measure(tmp_path)


@pytest.mark.parametrize("given, held", [(1, 3), (3, 1)])
def test_pulses_of_deck_and_waveform_that_disagree_fail(tmp_path, given, held):
    if held == 1:
        write_run(tmp_path, counts_change={"pulses": given})
    else:
        ring = tmp_path / "ring"
        ring.mkdir()
        counts = write_run(ring, end=12e-3, higher=(3e-3, 3))
        write_run(tmp_path, end=12e-3, higher=(11e-3, 3), counts_change={
            "t1": counts["t1"], "least": 12, "tw": counts["tw"], "pulses": given, "freq_meas": counts["freq_meas"]})
    with pytest.raises(StartupError, match="pulses"):
        measure(tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"t1": 10e-6}, "the count starts at t0"),
    ({"t1": 1.0001e-3}, "no sample of the waveform"),
    ({"t1": None}, "has no t1"),
    ({"t1": "soon"}, "not a number"),
])
def test_count_start_that_the_waveform_does_not_hold_fails(tmp_path, change, message):
    write_run(tmp_path, counts_change=change)
    with pytest.raises(StartupError, match=message):
        measure(tmp_path)


def test_pulse_count_reads_one_pair_in_the_fundamental_mode_and_three_in_the_next(tmp_path):
    # thirteen nets alternating with one pair alike, then with three pairs alike
    waves = {net: [VDD * (k % 2), VDD * (k % 2)] for k, net in enumerate(NETS)}
    for net in ("o5", "o9"):
        waves[net][1] = VDD - waves[net][1]
    assert list(startup.pulse_count(waves, VDD / 2)) == [1, 5]
    waves["o9"][1] = VDD - waves["o9"][1]
    assert list(startup.pulse_count(waves, VDD / 2)) == [1, 3]
