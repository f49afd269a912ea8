import numpy


class WaveformError(ValueError):
    """A waveform that cannot be measured."""


def checked(time, values):
    """Time and values as float arrays, of one length, finite, with time rising at every step."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise WaveformError(f"{time.size} times and {values.size} values do not make one waveform")
    if time.size < 2:
        raise WaveformError(f"a waveform of {time.size} points cannot be measured")
    if not (numpy.isfinite(time).all() and numpy.isfinite(values).all()):
        raise WaveformError("the waveform holds a value that is not finite")
    if (numpy.diff(time) <= 0).any():
        raise WaveformError("the time of the waveform does not rise at every step")
    return time, values


def crossings(time, values, level, after=0.0):
    """Crossings of level after a time, as (time, +1 rising or -1 falling), times by linear interpolation.

    A crossing is a step between two samples across which 'above level' changes, counted when the later
    sample lies after the given time. A sample equal to the level counts as not above it.
    """
    time, values = checked(time, values)
    high = values > level
    steps = numpy.flatnonzero((high[1:] != high[:-1]) & (time[1:] > after))
    found = []
    for k in steps:
        t1, t2, v1, v2 = time[k], time[k + 1], values[k], values[k + 1]
        found.append((float(t1 + (t2 - t1) * (level - v1) / (v2 - v1)), 1 if high[k + 1] else -1))
    return found


def swing(time, values, start):
    """Peak-to-peak of the samples at or after start."""
    time, values = checked(time, values)
    inside = values[time >= start]
    if inside.size == 0:
        raise WaveformError(f"no sample lies at or after {start:g} s (the waveform ends at {time[-1]:g} s)")
    return float(inside.max() - inside.min())


def average(time, values, start):
    """Time average from start to the end, by the trapezoid rule, with the value at start interpolated."""
    time, values = checked(time, values)
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"an average from {start:g} s needs a waveform over it ({time[0]:g} to {time[-1]:g} s)")
    inside = time > start
    t = numpy.concatenate(([start], time[inside]))
    v = numpy.concatenate(([numpy.interp(start, time, values)], values[inside]))
    return float(numpy.sum((v[1:] + v[:-1]) * numpy.diff(t)) / 2 / (t[-1] - t[0]))


def frequency(times):
    """Frequency from rising crossings: the count of whole periods over their span."""
    if len(times) < 2:
        raise WaveformError(f"{len(times)} rising crossings give no period")
    return (len(times) - 1) / (times[-1] - times[0])
