import math
import numbers


class TransferError(ValueError):
    """A transfer curve with no single trip point."""


def checked(inputs, outputs):
    """The sweep as two lists of floats, with the input rising or falling at every step."""
    if len(inputs) != len(outputs):
        raise TransferError(f"the sweep has {len(inputs)} inputs and {len(outputs)} outputs")
    if len(inputs) < 2:
        raise TransferError(f"a sweep of {len(inputs)} points has no trip point")
    for index, pair in enumerate(zip(inputs, outputs)):
        if any(isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v) for v in pair):
            raise TransferError(f"sweep point {index} is not a pair of finite numbers: {pair!r}")
    steps = [b - a for a, b in zip(inputs, inputs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise TransferError("the input of the sweep neither rises nor falls at every step")
    return [float(v) for v in inputs], [float(v) for v in outputs]


def crossing(inputs, outputs):
    """The balance of an inverting transfer swept up or down: the input at which the output equals it, by
    linear interpolation across the one step where the output passes the input.

    The output must be over the input at the sweep's lowest input, under it at the highest, and cross it
    once. A point where the output equals the input counts as under it.
    """
    inputs, outputs = checked(inputs, outputs)
    gaps = [out - into for into, out in zip(inputs, outputs)]
    low, high = (0, -1) if inputs[0] < inputs[-1] else (-1, 0)
    if gaps[low] <= 0:
        raise TransferError(f"the output is at or under the input at the low end of the sweep ({inputs[low]} V): "
                            "the trip point is not inside the sweep")
    if gaps[high] >= 0:
        raise TransferError(f"the output is at or over the input at the high end of the sweep ({inputs[high]} V): "
                            "the trip point is not inside the sweep")
    found = [k for k in range(len(gaps) - 1) if (gaps[k] > 0) != (gaps[k + 1] > 0)]
    at = [inputs[k] + (inputs[k + 1] - inputs[k]) * gaps[k] / (gaps[k] - gaps[k + 1]) for k in found]
    if len(found) != 1:
        listed = ", ".join(f"{value:.6g}" for value in at)
        raise TransferError(f"the output crosses the input {len(found)} times (at {listed} V): no single "
                            "trip point")
    return at[0]


def trip_point(inputs, outputs):
    """The input at which an inverting stage's output equals its input, from a rising sweep."""
    if len(inputs) > 1 and any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise TransferError("the input of the sweep does not rise at every step")
    return crossing(inputs, outputs)


def secant(inputs, outputs, around, half):
    """The slope of the output against the input between two sweep points either side of an input: the last
    at or under around - half and the first at or over around + half, as (slope, low point, high point).

    Points closer to the input are passed over, so that a run of short steps there does not leave the slope to
    the solver's tolerance. The sweep may rise or fall.
    """
    inputs, outputs = checked(inputs, outputs)
    if not half > 0:
        raise TransferError(f"a secant needs a positive half span, not {half!r}")
    pairs = sorted(zip(inputs, outputs))
    under = [pair for pair in pairs if pair[0] <= around - half]
    over = [pair for pair in pairs if pair[0] >= around + half]
    if not under or not over:
        raise TransferError(f"the sweep from {pairs[0][0]:g} to {pairs[-1][0]:g} V holds no point {half:g} V "
                            f"{'under' if not under else 'over'} {around:g} V")
    low, high = under[-1], over[0]
    return (high[1] - low[1]) / (high[0] - low[0]), low, high
