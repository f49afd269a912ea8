import math

import pytest

from mantle.transfer import TransferError, crossing, secant, trip_point

INPUTS = [0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06]


# ONE CROSSING
def test_trip_point_of_an_inverting_transfer_by_hand():
    # gaps 40, 25, 5, -25, -40 mV: the crossing is 5/30 of the way from 20 to 30 mV
    inputs = [0.0, 0.01, 0.02, 0.03, 0.04]
    outputs = [0.04, 0.035, 0.025, 0.005, 0.0]
    assert trip_point(inputs, outputs) == pytest.approx(0.02 + 0.01 * 5 / 30, rel=1e-12)


def test_trip_point_on_a_sample_point():
    inputs = [0.0, 0.25, 0.5, 0.75, 1.0]
    outputs = [1.0, 0.75, 0.5, 0.0, 0.0]
    assert trip_point(inputs, outputs) == 0.5


def test_steep_transfer_of_two_points():
    assert trip_point([0.0, 0.06], [0.06, 0.0]) == pytest.approx(0.03, rel=1e-12)


# TRIP POINT NEAR EITHER END OF THE SWEEP
def test_trip_point_just_inside_the_start_passes():
    value = trip_point([0.0, 0.01, 0.02], [1e-9, 0.0, 0.0])
    assert 0.0 < value < 1e-9


def test_trip_point_just_inside_the_end_passes():
    value = trip_point([0.0, 0.01, 0.02], [0.06, 0.06, 0.02 - 1e-9])
    assert 0.02 - 1e-9 < value < 0.02


@pytest.mark.parametrize("first", [0.0, -1e-9], ids=["on the input", "just under"])
def test_trip_point_at_or_before_the_start_fails(first):
    with pytest.raises(TransferError, match="at or under the input at the low end of the sweep"):
        trip_point([0.0, 0.01, 0.02], [first, 0.0, 0.0])


@pytest.mark.parametrize("last", [0.02, 0.02 + 1e-9], ids=["on the input", "just over"])
def test_trip_point_at_or_past_the_end_fails(last):
    with pytest.raises(TransferError, match="at or over the input at the high end of the sweep"):
        trip_point([0.0, 0.01, 0.02], [0.06, 0.06, last])


# MORE THAN ONE CROSSING
@pytest.mark.parametrize("outputs", [
    [0.06, 0.0, 0.05, 0.05, 0.0, 0.0, 0.0],  # a dip under the input early, then the real edge
    [0.06, 0.06, 0.06, 0.0, 0.05, 0.0, 0.0],  # the real edge, then a bump back over the input
], ids=["dip first", "bump last"])
def test_transfer_crossing_three_times_fails(outputs):
    with pytest.raises(TransferError, match="crosses the input 3 times"):
        trip_point(INPUTS, outputs)


# NO FALLING CROSSING
def test_output_over_the_input_everywhere_fails():
    with pytest.raises(TransferError, match="at or over the input at the high end"):
        trip_point(INPUTS, [0.07] * len(INPUTS))


def test_output_under_the_input_everywhere_fails():
    with pytest.raises(TransferError, match="at or under the input at the low end"):
        trip_point(INPUTS, [-0.01] * len(INPUTS))


def test_rising_crossing_only_fails():
    with pytest.raises(TransferError, match="at or under the input at the low end"):
        trip_point(INPUTS, [0.0, 0.0, 0.0, 0.06, 0.06, 0.06, 0.06])


# GARBLED SWEEPS
@pytest.mark.parametrize("inputs, outputs, message", [
    (INPUTS, [0.06] * 6, "7 inputs and 6 outputs"),
    ([0.0], [0.06], "sweep of 1 points has no trip point"),
    ([], [], "sweep of 0 points has no trip point"),
    ([0.0, math.nan, 0.02], [0.06, 0.03, 0.0], "sweep point 1 is not a pair of finite numbers"),
    ([0.0, 0.01, 0.02], [0.06, math.inf, 0.0], "sweep point 1 is not a pair of finite numbers"),
    ([0.0, 0.01, 0.02], [True, 0.03, 0.0], "sweep point 0 is not a pair of finite numbers"),
    ([0.0, 0.01, 0.02], [0.06, "0.03", 0.0], "sweep point 1 is not a pair of finite numbers"),
    ([0.0, 0.01, 0.01, 0.02], [0.06, 0.04, 0.03, 0.0], "does not rise at every step"),
    ([0.02, 0.01, 0.0], [0.06, 0.03, 0.0], "does not rise at every step"),
])
def test_garbled_sweep_fails(inputs, outputs, message):
    with pytest.raises(TransferError, match=message):
        trip_point(inputs, outputs)


# SWEEPS UP AND DOWN
def test_crossing_of_a_falling_sweep_is_the_same_balance():
    inputs = [0.0, 0.01, 0.02, 0.03, 0.04]
    outputs = [0.04, 0.035, 0.025, 0.005, 0.0]
    up = crossing(inputs, outputs)
    down = crossing(inputs[::-1], outputs[::-1])
    assert up == pytest.approx(0.02 + 0.01 * 5 / 30, rel=1e-12)
    assert down == pytest.approx(up, rel=1e-12)


@pytest.mark.parametrize("inputs", [[0.0, 0.02, 0.01, 0.03], [0.03, 0.01, 0.02, 0.0], [0.0, 0.01, 0.01, 0.02]],
                         ids=["rises, falls, rises", "falls, rises, falls", "a step of zero"])
def test_sweep_that_turns_or_stalls_fails(inputs):
    with pytest.raises(TransferError, match="neither rises nor falls at every step"):
        crossing(inputs, [0.04, 0.03, 0.01, 0.0])


@pytest.mark.parametrize("outputs, message", [([0.0, 0.0, 0.0], "at or under the input at the low end"),
                                              ([0.06, 0.06, 0.06], "at or over the input at the high end")],
                         ids=["under at the low end", "over at the high end"])
def test_falling_sweep_out_of_its_range_names_the_end(outputs, message):
    with pytest.raises(TransferError, match=message):
        crossing([0.02, 0.01, 0.0], outputs)


def test_secant_either_side_by_hand():
    inputs = [0.0, 0.01, 0.0199, 0.02, 0.0201, 0.03, 0.04]
    outputs = [0.04, 0.035, 0.9, 0.02, -0.9, 0.005, 0.0]  # the short steps at 0.02 are left out
    found, low, high = secant(inputs, outputs, 0.02, 0.005)
    assert found == pytest.approx((0.005 - 0.035) / 0.02, rel=1e-12)
    assert (low, high) == ((0.01, 0.035), (0.03, 0.005))
    assert secant(inputs[::-1], outputs[::-1], 0.02, 0.005)[0] == pytest.approx(found, rel=1e-12)


@pytest.mark.parametrize("around, half", [(0.02, 0.01), (0.02, 0.0100001)], ids=["on a point", "just past it"])
def test_secant_takes_a_point_at_the_span_and_passes_over_one_inside(around, half):
    inputs, outputs = [0.0, 0.01, 0.02, 0.03, 0.04], [0.04, 0.03, 0.02, 0.01, 0.0]
    _, low, high = secant(inputs, outputs, around, half)
    assert (low[0], high[0]) == ((0.01, 0.03) if half == 0.01 else (0.0, 0.04))


@pytest.mark.parametrize("around, message", [(0.035, "no point 0.01 V over"), (0.005, "no point 0.01 V under")])
def test_secant_past_the_sweep_fails(around, message):
    with pytest.raises(TransferError, match=message):
        secant([0.0, 0.01, 0.02, 0.03, 0.04], [0.04, 0.03, 0.02, 0.01, 0.0], around, 0.01)


def test_secant_needs_a_positive_span():
    with pytest.raises(TransferError, match="positive half span"):
        secant([0.0, 0.01], [0.01, 0.0], 0.005, 0.0)
