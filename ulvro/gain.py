import math
import numbers
import pathlib
import sys

from mantle.command import post_script
from mantle.ngspice import NgspiceError, read_columns, read_values
from mantle.transfer import TransferError, crossing, secant
from ulvro.trip import FORCED, MEASURED, STEPS, SUPPLY, TripError, fine_step, read_sweeps, steady_supply

AC = "gain.meas"
AC_REQUIRED = ("bias", "out", "frequency", "re", "im")
FREQUENCY = 1.0  # Hz of the deck's .ac point
BIAS_AGREEMENT = 1e-5  # of VDD, between the deck's .ac bias and the balance of the ramp up
OUT_AGREEMENT = 1e-3  # of VDD, between o7 at the .ac operating point and the bias, which equals it at the balance
SENSE_DEGREES = 10.0  # largest distance of the .ac phase from 180 degrees for an inverting stage
DC_SWEEP = "fine.dat"  # the fine .dc sweep of benches/gain_dc.sp
DC_AGREEMENT_PCT = 1.0  # largest distance of the .dc slope's magnitude from the ramp's gain_dc
USAGE = "usage: python -m ulvro.gain [FOLDER] (FOLDER defaults to $SIGNOFF_DIR)"


def read_echoed(path, required):
    """The deck's 'name value' lines, with every required name once, no other name and numbers only."""
    try:
        return read_values(path, required)
    except NgspiceError as error:
        raise TripError(str(error)) from None


def distance_from_inverting(degrees):
    """The angle in degrees between a phase and 180 degrees, from 0 to 180."""
    return abs((degrees % 360.0) - 180.0)


def figures(found, ac):
    """The gain figures from the ramp up and the .ac point at its balance, by name.

    gain_dc is the magnitude of the slope between the points of the ramp up either side of the balance and at
    least half a step of VDD / STEPS from it, gain_step_mv their distance, gain_ac the .ac
    magnitude of o7 for 1 V on o6, gain_agree_pct their difference over gain_ac, and gain_sense 1 when the
    slope is negative and the .ac phase lies within SENSE_DEGREES of 180 degrees.
    """
    inputs, outputs = found["sweep"]
    if abs(ac["bias"] - found["up"]) > BIAS_AGREEMENT * found["supply"]:
        raise TripError(f"the deck ran the .ac at {ac['bias']:g} V, but the ramp up balances at "
                        f"{found['up']:g} V")
    if abs(ac["out"] - ac["bias"]) > OUT_AGREEMENT * found["supply"]:
        raise TripError(f"at the .ac operating point o7 is {ac['out']:g} V, not the bias {ac['bias']:g} V: the "
                        "operating point lies on another branch of the transfer")
    if not math.isclose(ac["frequency"], FREQUENCY, rel_tol=1e-6):
        raise TripError(f"the deck's .ac point is at {ac['frequency']:g} Hz, not {FREQUENCY:g} Hz")
    try:
        dc, low, high = secant(inputs, outputs, found["up"], found["supply"] / STEPS / 2)
    except TransferError as error:
        raise TripError(f"the ramp up: {error}") from None
    gain_ac = math.hypot(ac["re"], ac["im"])
    if not gain_ac > 0:
        raise TripError("the .ac value of o7 is 0: the deck's source carries no .ac magnitude")
    phase = math.degrees(math.atan2(ac["im"], ac["re"]))
    return {
        "gain_dc": abs(dc),
        "gain_ac": gain_ac,
        "gain_agree_pct": 100 * abs(abs(dc) - gain_ac) / gain_ac,
        "gain_sense": int(dc < 0 and distance_from_inverting(phase) <= SENSE_DEGREES),
        "gain_phase_deg": phase,
        "gain_step_mv": 1000 * (high[0] - low[0]),
    }


def dc_reading(folder):
    """The balance of the fine .dc sweep of benches/gain_dc.sp and the slope of o7 against o6 there, as
    (balance, slope).

    The sweep must rise in o6 from each row to the next, by at most VDD / STEPS, on a steady supply, and the
    slope is taken between the points at least half a step from the balance, as gain_dc is on the ramp.
    """
    path = pathlib.Path(folder) / DC_SWEEP
    try:
        columns = read_columns(path, [FORCED, MEASURED, SUPPLY], rising=FORCED)
    except NgspiceError as error:
        raise TripError(str(error)) from None
    inputs, outputs, supplies = columns[FORCED], columns[MEASURED], columns[SUPPLY]
    try:
        supply = steady_supply(supplies, "sweep")
        for index, (low, high) in enumerate(zip(inputs, inputs[1:])):
            fine_step(index, high - low, supply, "sweep")
        balance = crossing(inputs, outputs)
        slope = secant(inputs, outputs, balance, supply / STEPS / 2)[0]
    except (TripError, TransferError) as error:
        raise TripError(f"{path}: {error}") from None
    return balance, slope


def dc_agreement_pct(slope, gain_dc):
    """The distance of an inverting .dc slope from the ramp's gain_dc, a magnitude, in percent of gain_dc. A
    slope that is not negative lies at least 100% away."""
    for name, value in (("slope", slope), ("gain_dc", gain_dc)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise TripError(f"the {name} is not a finite number: {value!r}")
    if not gain_dc > 0:
        raise TripError(f"the ramp's gain_dc is {gain_dc:g}, not above 0")
    return 100 * abs(-slope - gain_dc) / gain_dc


def measure(folder):
    folder = pathlib.Path(folder)
    found = read_sweeps(folder)
    return figures(found, read_echoed(folder / AC, AC_REQUIRED))


def lines(result):
    order = ("gain_dc", "gain_ac", "gain_agree_pct", "gain_sense", "gain_phase_deg", "gain_step_mv")
    return [f"{name} = {result[name]:.6g}" for name in order]


def main(argv):
    return post_script(argv, USAGE, "ulvro.gain", lambda folder: lines(measure(folder)), TripError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
