import math

import pytest

from mantle.waveform import WaveformError, average, crossings, frequency, swing

TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
WAVE = [0.0, 1.0, 0.0, 1.0, 0.0, 1.0]


# CROSSINGS
def test_crossings_by_hand():
    assert crossings(TIME, WAVE, 0.25) == [(0.25, 1), (1.75, -1), (2.25, 1), (3.75, -1), (4.25, 1)]


def test_crossings_after_a_time_count_steps_that_end_after_it():
    assert crossings(TIME, WAVE, 0.5, after=2.0) == [(2.5, 1), (3.5, -1), (4.5, 1)]
    assert crossings(TIME, WAVE, 0.5, after=1.99) == [(1.5, -1), (2.5, 1), (3.5, -1), (4.5, 1)]


def test_a_sample_on_the_level_is_not_above_it():
    # the step from the sample on the level to the one above it crosses, at the sample on the level
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5) == [(1.0, 1)]


def test_flat_wave_has_no_crossing():
    assert crossings(TIME, [0.2] * 6, 0.5) == []


# SWING, AVERAGE, FREQUENCY
def test_swing_from_a_start():
    assert swing(TIME, [0.0, 5.0, 1.0, 2.0, 1.5, 1.0], 2.0) == 1.0
    assert swing(TIME, [0.0, 5.0, 1.0, 2.0, 1.5, 1.0], 0.0) == 5.0


def test_swing_past_the_end_fails():
    with pytest.raises(WaveformError, match="no sample"):
        swing(TIME, WAVE, 5.5)


def test_average_of_a_ramp_from_a_point_between_samples():
    # the ramp v = t from 2.5 to 5 averages 3.75
    assert average(TIME, TIME, 2.5) == pytest.approx(3.75, rel=1e-12)


@pytest.mark.parametrize("start", [-0.1, 5.0])
def test_average_outside_the_waveform_fails(start):
    with pytest.raises(WaveformError, match="needs a waveform"):
        average(TIME, WAVE, start)


def test_frequency_from_rising_crossings():
    assert frequency([1.0, 3.0, 5.0]) == 0.5
    with pytest.raises(WaveformError, match="no period"):
        frequency([1.0])


# WAVEFORMS THAT CANNOT BE MEASURED
@pytest.mark.parametrize("time, values, message", [
    ([0.0, 1.0], [0.0], "do not make one waveform"),
    ([0.0], [0.0], "of 1 points"),
    ([0.0, 1.0], [0.0, math.nan], "not finite"),
    ([0.0, 0.0], [0.0, 1.0], "does not rise"),
    ([1.0, 0.0], [0.0, 1.0], "does not rise"),
])
def test_waveform_that_cannot_be_measured(time, values, message):
    with pytest.raises(WaveformError, match=message):
        crossings(time, values, 0.5)
