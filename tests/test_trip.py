import pathlib
import re
import shutil

import pytest

from trip_ramps import STEPS, VDD, linear, ramp, write_ac, write_ramp
from ulvro import gain, trip
from ulvro.trip import TripError

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEP = VDD / STEPS
GAIN_RUN = ROOT / "build" / "signoff" / "ulvro-st" / "spec" / "gain" / "tt_vdd_0.1"
RING_GDS = ROOT / "build" / "gds" / "st" / "ulvro.gds"


def offset(folder):
    return trip.figures(trip.read_sweeps(folder))


# BALANCE POINT AND OFFSET
def test_offset_of_a_known_balance(tmp_path):
    write_ramp(tmp_path, ramp(linear(0.043, 5.0)))
    found = offset(tmp_path)
    assert found["offset_mv"] == pytest.approx(-7.0, abs=1e-6)
    assert "hysteresis_mv" not in found


def test_offset_over_vdd_half_is_positive(tmp_path):
    write_ramp(tmp_path, ramp(linear(0.0615, 5.0)))
    assert offset(tmp_path)["offset_mv"] == pytest.approx(11.5, abs=1e-6)


@pytest.mark.parametrize("balance", [VDD - 1e-6, 1e-6], ids=["under the top", "over 0"])
def test_balance_just_inside_the_sweep_is_found(tmp_path, balance):
    write_ramp(tmp_path, ramp(lambda x: balance - 5.0 * (x - balance)))  # not clipped, so straight to the end
    assert offset(tmp_path)["offset_mv"] == pytest.approx(1000 * (balance - VDD / 2), abs=1e-6)


@pytest.mark.parametrize("balance, message", [(VDD + 1e-6, "at or over the input at the high end"),
                                              (-1e-6, "at or under the input at the low end")],
                         ids=["over the top", "under 0"])
def test_balance_just_outside_the_sweep_fails(tmp_path, balance, message):
    write_ramp(tmp_path, ramp(linear(balance, 5.0)))
    with pytest.raises(TripError, match=message):
        offset(tmp_path)


@pytest.mark.parametrize("transfer, message", [
    (lambda x: 0.0, "at or under the input at the low end"),
    (lambda x: VDD, "at or over the input at the high end"),
    (lambda x: x, "at or under the input at the low end"),
], ids=["stuck low", "stuck high", "output on the input"])
def test_flat_transfer_has_no_balance(tmp_path, transfer, message):
    write_ramp(tmp_path, ramp(transfer))
    with pytest.raises(TripError, match=message):
        offset(tmp_path)


def test_three_crossings_fail(tmp_path):
    def dip(x):
        return 0.0 if 0.02 <= x < 0.03 else linear(0.05, 5.0)(x)
    write_ramp(tmp_path, ramp(dip))
    with pytest.raises(TripError, match="ramp up: the output crosses the input 3 times"):
        offset(tmp_path)


# THE TWO DIRECTIONS, IN BOTH ORDERS
@pytest.mark.parametrize("up, down", [(0.052, 0.0505), (0.0505, 0.052)], ids=["up higher", "down higher"])
def test_hysteresis_is_up_minus_down_and_the_offset_is_the_ramp_up(tmp_path, up, down):
    write_ramp(tmp_path, ramp(linear(up, 5.0), linear(down, 5.0)))
    found = offset(tmp_path)
    assert found["offset_mv"] == pytest.approx(1000 * (up - VDD / 2), abs=1e-6)
    assert found["hysteresis_mv"] == pytest.approx(1000 * (up - down), abs=1e-6)


@pytest.mark.parametrize("steps, printed", [(1.99, False), (2.01, True)], ids=["under two steps", "over two steps"])
def test_hysteresis_is_printed_past_two_steps(tmp_path, steps, printed):
    write_ramp(tmp_path, ramp(linear(0.05, 5.0), linear(0.05 - steps * STEP, 5.0)))
    assert ("hysteresis_mv" in offset(tmp_path)) is printed


# GARBLED RAMPS
def test_missing_file_fails(tmp_path):
    with pytest.raises(TripError, match="ngspice wrote no such file"):
        offset(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("v(o7)", "v(o8)"), "has no column 'v\\(o7\\)'"),
    (lambda text: text.replace("5.0000000000e-02", "five", 1), "not a number"),
    (lambda text: text.replace("\n", "\n1 2\n", 1), "has 2 values for 4 columns"),
    (lambda text: text.split("\n")[0] + "\n", "holds a header and no values"),
    (lambda text: "", "is empty"),
], ids=["column missing", "word for a number", "short line", "header only", "empty"])
def test_garbled_file_fails(tmp_path, edit, message):
    write_ramp(tmp_path, ramp(linear(0.05, 5.0)))
    path = tmp_path / "sweep.dat"
    path.write_text(edit(path.read_text()))
    with pytest.raises(TripError, match=message):
        offset(tmp_path)


@pytest.mark.parametrize("points, supply, message", [
    (ramp(linear(0.05, 5.0), top=VDD * 0.999), VDD, "top is at"),
    (ramp(linear(0.05, 5.0))[:-1], VDD, "end is at"),
    (ramp(linear(0.05, 5.0))[1:], VDD, "start is at"),
    (ramp(linear(0.05, 5.0), steps=999), VDD, "more than VDD/1000"),
    (ramp(linear(0.05, 5.0))[:400] + ramp(linear(0.05, 5.0))[398:], VDD, "rises to step 400"),
    (ramp(linear(0.05, 5.0)), 0.0, "supply is 0 V"),
], ids=["short of VDD", "stops early", "starts late", "step too long", "a step back", "no supply"])
def test_ramp_that_is_not_the_decks_fails(tmp_path, points, supply, message):
    write_ramp(tmp_path, points, supply=supply)
    with pytest.raises(TripError, match=message):
        offset(tmp_path)


def test_point_written_twice_is_left_out(tmp_path):
    points = ramp(linear(0.043, 5.0))
    write_ramp(tmp_path, points[:300] + [points[299]] + points[300:1500] + [points[1499]] + points[1500:])
    assert offset(tmp_path)["offset_mv"] == pytest.approx(-7.0, abs=1e-6)


# THE TIME COLUMN
def test_ramp_written_from_200_s_down_to_0_fails_naming_the_file_and_line(tmp_path):
    points = ramp(linear(0.05, 5.0))
    times = [100.0 * (len(points) - 1 - k) / STEPS for k in range(len(points))]
    write_ramp(tmp_path, points, times=times)
    with pytest.raises(TripError, match=re.escape(f"{tmp_path / 'sweep.dat'}: line 3 does not rise in time")):
        offset(tmp_path)


def test_time_written_twice_fails_naming_the_file_and_line(tmp_path):
    points = ramp(linear(0.05, 5.0))
    times = [0.1 * k for k in range(len(points))]
    times[700] = times[699]
    write_ramp(tmp_path, points, times=times)
    with pytest.raises(TripError, match=re.escape(f"{tmp_path / 'sweep.dat'}: line 702 does not rise in time")):
        offset(tmp_path)


def test_time_column_missing_fails(tmp_path):
    write_ramp(tmp_path, ramp(linear(0.05, 5.0)), header="step v(o6) v(o7) v(vdd)")
    with pytest.raises(TripError, match="has no column 'time'"):
        offset(tmp_path)


def test_hysteresis_read_backwards_in_time_fails_and_forwards_has_its_sign(tmp_path):
    """Rows written from 200 s down to 0 read, in file order, as the ramp down swept up, which gave -5 and
    -10 mV for a stage of +5 and +10 mV."""
    points = ramp(linear(0.055, 5.0), linear(0.045, 5.0))
    write_ramp(tmp_path, points)
    assert offset(tmp_path) == pytest.approx({"offset_mv": 5.0, "hysteresis_mv": 10.0}, abs=1e-6)

    times = [0.1 * k for k in range(len(points))]
    write_ramp(tmp_path, points[::-1], times=times[::-1])
    with pytest.raises(TripError, match=re.escape(f"{tmp_path / 'sweep.dat'}: line 3 does not rise in time")):
        offset(tmp_path)
    with pytest.raises(TripError, match="does not rise in time"):
        gain.measure(tmp_path)


def test_moving_supply_fails(tmp_path):
    write_ramp(tmp_path, ramp(linear(0.05, 5.0)))
    path = tmp_path / "sweep.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " 9.99000000e-02"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TripError, match="supply moves"):
        offset(tmp_path)


# GAIN
def gain_of(folder):
    return gain.measure(folder)


def test_gain_of_a_known_slope(tmp_path):
    write_ramp(tmp_path, ramp(linear(0.046, 5.0)))
    write_ac(tmp_path, 0.046, 5.1)
    found = gain_of(tmp_path)
    assert found["gain_dc"] == pytest.approx(5.0, rel=1e-6)
    assert found["gain_ac"] == pytest.approx(5.1, rel=1e-9)
    assert found["gain_agree_pct"] == pytest.approx(100 * 0.1 / 5.1, rel=1e-6)
    assert found["gain_sense"] == 1
    assert found["gain_step_mv"] == pytest.approx(2000 * STEP, rel=1e-6)  # 0.0459 to 0.0461 V, half a step clear


def test_ac_gain_off_by_two_exceeds_the_rows_limit(tmp_path):
    write_ramp(tmp_path, ramp(linear(0.046, 5.0)))
    write_ac(tmp_path, 0.046, 10.0)
    assert gain_of(tmp_path)["gain_agree_pct"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("ac, within", [(5.0 / 1.0499, True), (5.0 / 1.0501, False),
                                        (5.0 / 0.9501, True), (5.0 / 0.9499, False)],
                         ids=["ac low, inside", "ac low, past", "ac high, inside", "ac high, past"])
def test_agreement_just_inside_and_past_five_percent(tmp_path, ac, within):
    write_ramp(tmp_path, ramp(linear(0.046, 5.0)))
    write_ac(tmp_path, 0.046, ac)
    assert (gain_of(tmp_path)["gain_agree_pct"] <= 5) is within


@pytest.mark.parametrize("degrees, sense", [(170.1, 1), (169.9, 0), (-170.1, 1), (-169.9, 0), (180.0, 1), (0.0, 0)],
                         ids=["170.1", "169.9", "-170.1", "-169.9", "180", "0"])
def test_sense_within_ten_degrees_of_180(tmp_path, degrees, sense):
    write_ramp(tmp_path, ramp(linear(0.046, 5.0)))
    write_ac(tmp_path, 0.046, 5.0, degrees=degrees)
    assert gain_of(tmp_path)["gain_sense"] == sense


@pytest.mark.parametrize("edit, message", [
    ({"bias": 0.0461}, "ran the .ac at"),
    ({"out": 0.0462}, "another branch"),
    ({"frequency": 10.0}, "not 1 Hz"),
], ids=["bias off the balance", "operating point on another branch", "wrong frequency"])
def test_ac_run_that_is_not_at_the_balance_fails(tmp_path, edit, message):
    write_ramp(tmp_path, ramp(linear(0.046, 5.0)))
    values = {"bias": 0.046, "gain": 5.0, **edit}
    write_ac(tmp_path, values["bias"], values["gain"], out=values.get("out"), frequency=values.get("frequency", 1.0))
    with pytest.raises(TripError, match=message):
        gain_of(tmp_path)


@pytest.mark.parametrize("text, message", [
    (None, "ngspice wrote no such file"),
    ("bias 0.046\nout 0.046\nfrequency 1\nre -5\n", "has no im"),
    ("bias 0.046\nout 0.046\nfrequency 1\nre -5\nim x\n", "not a number"),
    ("bias 0.046\nout 0.046\nfrequency 1\nre -5\nim 0\nim 0\n", "a second time"),
    ("bias 0.046\nout 0.046\nfrequency 1\nre -5\nim 0\ngain 5\n", "not one known name"),
    ("bias 0.046\nout 0.046\nfrequency 1\nre 0\nim 0\n", "no .ac magnitude"),
], ids=["missing", "no im", "garbled", "twice", "unknown name", "zero"])
def test_missing_or_garbled_ac_file_fails(tmp_path, text, message):
    write_ramp(tmp_path, ramp(linear(0.046, 5.0)))
    if text is not None:
        (tmp_path / "gain.meas").write_text(text)
    with pytest.raises(TripError, match=message):
        gain_of(tmp_path)


# COMMANDS
def test_commands_print_their_figures_and_fail_with_a_message(tmp_path, capsys):
    write_ramp(tmp_path, ramp(linear(0.046, 5.0)))
    write_ac(tmp_path, 0.046, 5.0)
    assert trip.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "offset_mv = -4\n"
    assert gain.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == ["gain_dc", "gain_ac", "gain_agree_pct", "gain_sense",
                                                          "gain_phase_deg", "gain_step_mv"]
    assert printed[:2] == ["gain_dc = 5", "gain_ac = 5"] and printed[3] == "gain_sense = 1"
    (tmp_path / "sweep.dat").unlink()
    assert trip.main([str(tmp_path)]) == 1
    assert "ulvro.trip: " in capsys.readouterr().err
    assert gain.main([str(tmp_path)]) == 1
    assert "ulvro.gain: " in capsys.readouterr().err


def test_commands_need_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trip.main([]) == 2
    assert gain.main([]) == 2
    assert trip.main(["a", "b"]) == 2


# THE CLASSIC RING'S GAIN RUN, READ AGAIN BY HAND
def hand_reading(path):
    """The balance of the ramp up and the two points either side of it at least half a step (0.05 mV) away,
    read from the file with plain string handling."""
    rows = [line.split() for line in path.read_text().splitlines()]
    header, rows = rows[0], [[float(v) for v in row] for row in rows[1:] if row]
    x, y = header.index("v(o6)"), header.index("v(o7)")
    top = max(range(len(rows)), key=lambda k: rows[k][x])
    up = [(row[x], row[y]) for row in rows[:top + 1]]
    last_over = max(k for k in range(len(up)) if up[k][1] > up[k][0])
    (x0, y0), (x1, y1) = up[last_over], up[last_over + 1]
    balance = x0 + (x1 - x0) * (y0 - x0) / ((y0 - x0) - (y1 - x1))
    low = [point for point in up if point[0] <= balance - STEP / 2][-1]
    high = [point for point in up if point[0] >= balance + STEP / 2][0]
    return balance, low, high


def test_offset_and_gain_of_the_classic_ring_against_a_hand_reading(tmp_path):
    assert (GAIN_RUN / "sweep.dat").exists(), f"{GAIN_RUN} is missing: run signoff run signoff/ulvro.toml -D variant=st"
    assert (GAIN_RUN / "sweep.dat").stat().st_mtime >= RING_GDS.stat().st_mtime, f"{GAIN_RUN} is older than {RING_GDS}"
    balance, (x0, y0), (x1, y1) = hand_reading(GAIN_RUN / "sweep.dat")
    slope = (y1 - y0) / (x1 - x0)
    print(f"balance {balance:.8g} V; points ({x0:.8g}, {y0:.8g}) and ({x1:.8g}, {y1:.8g}), slope {slope:.6g}")
    assert slope < 0

    found = gain.measure(GAIN_RUN)
    assert found["gain_dc"] == pytest.approx(-slope, rel=1e-6)
    assert not found["gain_dc"] == pytest.approx(-2 * slope, rel=0.1)
    figures = trip.figures(trip.read_sweeps(GAIN_RUN))
    hand_offset = 1000 * (balance - VDD / 2)
    assert abs(hand_offset) > 1, "the run's offset is too small to tell its sense"
    assert figures["offset_mv"] == pytest.approx(hand_offset, abs=1e-6)
    assert not figures["offset_mv"] == pytest.approx(-hand_offset, abs=0.1)

    # the .ac gain of the same run off by two, in a copy
    copy = tmp_path / "run"
    shutil.copytree(GAIN_RUN, copy)
    text = (copy / "gain.meas").read_text().splitlines()
    doubled = [f"{name} {2 * float(value)!r}" if name in ("re", "im") else f"{name} {value}"
               for name, value in (line.split() for line in text if line.strip())]
    (copy / "gain.meas").write_text("\n".join(doubled) + "\n")
    assert found["gain_agree_pct"] <= 5
    assert gain.measure(copy)["gain_agree_pct"] > 5
