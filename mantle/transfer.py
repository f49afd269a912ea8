import math
import numbers


class TransferError(ValueError):
    """A transfer curve with no single trip point."""


def trip_point(inputs, outputs):
    """The input at which an inverting stage's output equals its input, by linear interpolation.

    The sweep must rise, start with the output above the input and end with it below, and cross once.
    """
    if len(inputs) != len(outputs):
        raise TransferError(f"the sweep has {len(inputs)} inputs and {len(outputs)} outputs")
    if len(inputs) < 2:
        raise TransferError(f"a sweep of {len(inputs)} points has no trip point")
    for index, pair in enumerate(zip(inputs, outputs)):
        if any(isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v) for v in pair):
            raise TransferError(f"sweep point {index} is not a pair of finite numbers: {pair!r}")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise TransferError("the input of the sweep does not rise at every step")

    gaps = [out - into for into, out in zip(inputs, outputs)]
    if gaps[0] <= 0:
        raise TransferError(f"the output is at or under the input at the start of the sweep ({inputs[0]} V): "
                            "the trip point is not inside the sweep")
    if gaps[-1] >= 0:
        raise TransferError(f"the output is at or over the input at the end of the sweep ({inputs[-1]} V): "
                            "the trip point is not inside the sweep")
    crossings = []
    for k in range(len(gaps) - 1):
        falling = gaps[k] > 0 >= gaps[k + 1]
        rising = gaps[k] <= 0 < gaps[k + 1]
        if falling or rising:
            crossings.append(inputs[k] + (inputs[k + 1] - inputs[k]) * gaps[k] / (gaps[k] - gaps[k + 1]))
    if len(crossings) != 1:
        listed = ", ".join(f"{value:.6g}" for value in crossings)
        raise TransferError(f"the output crosses the input {len(crossings)} times (at {listed} V): no single "
                            "trip point")
    return crossings[0]
