import pathlib
import sys

from mantle.command import post_script
from mantle.ngspice import NgspiceError, read_columns
from mantle.transfer import TransferError, crossing

TIME = "time"
FORCED = "v(o6)"  # the net that the deck ramps, stage 7's input
MEASURED = "v(o7)"  # stage 7's output, loaded by stage 8
SUPPLY = "v(vdd)"
SWEEP = "sweep.dat"
STEPS = 1000  # the ramp's largest step in o6 is VDD / STEPS
HYSTERESIS_STEPS = 2  # largest distance, in steps, between the two directions' balance points of a stage without hysteresis
LEVEL_AGREEMENT = 1e-6  # of VDD, for the ramp's ends, its top and a steady supply
USAGE = "usage: python -m ulvro.trip [FOLDER] (FOLDER defaults to $SIGNOFF_DIR)"


class TripError(ValueError):
    """A run whose trip figures cannot be taken."""


def read_ramp(path):
    """The forced input, the measured output and the supply at every step of the deck's ramp, whose time must
    rise from each row to the next."""
    try:
        columns = read_columns(path, [FORCED, MEASURED, SUPPLY], rising=TIME)
    except NgspiceError as error:
        raise TripError(str(error)) from None
    return columns[FORCED], columns[MEASURED], columns[SUPPLY]


def halves(inputs, outputs, supplies):
    """The supply and the ramp's two sweeps, up and down, each as (inputs, outputs).

    The ramp must start and end at 0 V, turn once at VDD, rise or fall at every step, and step by at most
    VDD / STEPS, on a steady supply. A point whose o6 equals the one before it, a time step shorter than the
    file's digits show in o6, is left out.
    """
    if not inputs:
        raise TripError("the ramp holds no point")
    kept = [0] + [k for k in range(1, len(inputs)) if inputs[k] != inputs[k - 1]]
    inputs, outputs, supplies = ([values[k] for k in kept] for values in (inputs, outputs, supplies))
    supply = steady_supply(supplies, "ramp")
    tolerance = LEVEL_AGREEMENT * supply
    top = max(range(len(inputs)), key=inputs.__getitem__)
    for name, value, want in (("start", inputs[0], 0.0), ("top", inputs[top], supply), ("end", inputs[-1], 0.0)):
        if abs(value - want) > tolerance:
            raise TripError(f"the ramp's {name} is at {value:g} V, not at {want:g} V")
    steps = [b - a for a, b in zip(inputs, inputs[1:])]
    for index, step in enumerate(steps):
        rising = index < top
        if (step <= 0) if rising else (step >= 0):
            raise TripError(f"the ramp {'rises' if rising else 'falls'} to step {index + 1}, but o6 goes from "
                            f"{inputs[index]:g} to {inputs[index + 1]:g} V")
        fine_step(index, step, supply, "ramp")
    return supply, (inputs[:top + 1], outputs[:top + 1]), (inputs[top:], outputs[top:])


def steady_supply(supplies, sweep):
    """The supply of a sweep, above 0 and the same at every point within LEVEL_AGREEMENT."""
    supply = supplies[0]
    if not supply > 0:
        raise TripError(f"the supply is {supply:g} V, not above 0")
    if any(abs(value - supply) > LEVEL_AGREEMENT * supply for value in supplies):
        raise TripError(f"the supply moves during the {sweep}, from {min(supplies):g} to {max(supplies):g} V")
    return supply


def fine_step(index, step, supply, sweep):
    if abs(step) > supply / STEPS * (1 + 1e-3):
        raise TripError(f"step {index + 1} of the {sweep} moves o6 by {abs(step):g} V, more than VDD/{STEPS} "
                        f"({supply / STEPS:g} V)")


def balance(name, sweep):
    try:
        return crossing(*sweep)
    except TransferError as error:
        raise TripError(f"the ramp {name}: {error}") from None


def read_sweeps(folder):
    """The supply, the sweep up and both directions' balance points, from the deck's ramp."""
    supply, up, down = halves(*read_ramp(pathlib.Path(folder) / SWEEP))
    return {"supply": supply, "up": balance("up", up), "down": balance("down", down), "sweep": up}


def figures(found):
    """offset_mv, the balance point of the ramp up minus VDD/2, and hysteresis_mv, up minus down, when the
    two lie more than HYSTERESIS_STEPS steps of VDD / STEPS apart."""
    result = {"offset_mv": 1000 * (found["up"] - found["supply"] / 2)}
    if abs(found["up"] - found["down"]) > HYSTERESIS_STEPS * found["supply"] / STEPS:
        result["hysteresis_mv"] = 1000 * (found["up"] - found["down"])
    return result


def lines(result):
    return [f"{name} = {result[name]:.6g}" for name in ("offset_mv", "hysteresis_mv") if name in result]


def main(argv):
    return post_script(argv, USAGE, "ulvro.trip", lambda folder: lines(figures(read_sweeps(folder))), TripError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
