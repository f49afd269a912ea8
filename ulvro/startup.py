import pathlib
import sys

import numpy

from mantle.command import post_script
from mantle.ngspice import NgspiceError, read_columns, read_values
from mantle.waveform import WaveformError, average, crossings, frequency, swing

NETS = [f"o{k}" for k in range(1, 14)]
MEASURED = "o1"  # the net whose period the deck's .meas takes, from every rising crossing in the window
WAVES = "startup.dat"
COUNTS = "startup.meas"
START_SWING = 0.6  # least swing over VDD of a ring that started, the start row's own limit
STUCK_WINDOW = 0.4  # a ring that never made its crossings is measured over this last part of its run
REQUIRED = ("t0", "count", "window", "cap", "tend", "vh", "t1", "least")
STARTED_ONLY = ("tw", "pulses", "freq_meas")
VH_AGREEMENT = 1e-4  # V between the deck's VDD/2 and the waveform's
TW_AGREEMENT = 1e-3  # of the run's length, between the deck's window start and the waveform's
SAMPLE_AGREEMENT = 1e-6  # of the run's length, between the deck's t1 and its sample in the waveform
BASE_STEP = 2e-6  # s, the deck's largest time step in its second pass, made larger only for a ring under 500 Hz
STEPS_PER_PERIOD = 100  # least steps in a period of the window, where the deck takes steps over BASE_STEP
STEP_AGREEMENT = 1e-3  # of a step, for the solver's rounding of its largest step
USAGE = "usage: python -m ulvro.startup [FOLDER] (FOLDER defaults to $SIGNOFF_DIR)"


class StartupError(ValueError):
    """A run whose figures cannot be taken."""


def read_counts(path):
    """The deck's 'name value' lines, with every required name once and numbers only."""
    path = pathlib.Path(path)
    try:
        found = read_values(path, REQUIRED, STARTED_ONLY)
    except NgspiceError as error:
        raise StartupError(str(error)) from None
    given = [name for name in STARTED_ONLY if name in found]
    if given and len(given) != len(STARTED_ONLY):
        raise StartupError(f"{path}: gives {given[0]} without {[n for n in STARTED_ONLY if n not in found][0]}")
    return found


def pulse_count(waves, level):
    """Neighbouring ring net pairs on the same side of level, at every sample (1 in the fundamental mode)."""
    high = [numpy.asarray(waves[net]) > level for net in NETS]
    return sum((high[k] == high[(k + 1) % len(NETS)]).astype(int) for k in range(len(NETS)))


def read_waves(path):
    names = ["time"] + [f"v({net})" for net in NETS] + ["v(vdd)", "i(Vdd)"]
    try:
        columns = read_columns(path, names, rising="time")
    except NgspiceError as error:
        raise StartupError(str(error)) from None
    return {"time": columns["time"], "vdd": columns["v(vdd)"], "idd": columns["i(Vdd)"],
            **{net: columns[f"v({net})"] for net in NETS}}


def figures(counts, waves):
    """The bench's figures from the deck's counts and the waveform, by name."""
    time = numpy.asarray(waves["time"], dtype=float)
    vdd = max(waves["vdd"])
    if not vdd > 0:
        raise StartupError(f"the supply never rises above 0 V (largest {vdd:g} V)")
    level = vdd / 2
    if abs(counts["vh"] - level) > VH_AGREEMENT:
        raise StartupError(f"the deck counted crossings of {counts['vh']:g} V, but VDD/2 is {level:g} V")
    if abs(counts["tend"] - time[-1]) > TW_AGREEMENT * time[-1]:
        raise StartupError(f"the deck ended at {counts['tend']:g} s, but the waveform at {time[-1]:g} s")
    count, window = int(counts["count"]), int(counts["window"])
    if count != counts["count"] or window != counts["window"] or not 0 < window < count:
        raise StartupError(f"the deck counts {counts['count']:g} crossings with a window from crossing "
                           f"{counts['window']:g}: give whole numbers with 0 < window < count")

    try:
        pairs = pulse_count(waves, level)
        t1 = count_start(time, pairs, counts)
        found = {net: crossings(time, waves[net], level, t1) for net in NETS}
        least = min(count, min(len(found[net]) for net in NETS))
        if least != counts["least"]:
            raise StartupError(f"the deck counted {counts['least']:g} crossings on its quietest net after "
                               f"{t1:g} s, the waveform holds {least}")
        counted = least >= count
        if counted != ("tw" in counts):
            raise StartupError("the deck's .meas frequency is " + ("missing" if counted else "given") +
                               f" for a run whose every net crossed VDD/2 {least} times of {count}")
        if counted:
            start = max(found[net][window - 1][0] for net in NETS)
            if abs(start - counts["tw"]) > TW_AGREEMENT * time[-1]:
                raise StartupError(f"the deck's window starts at {counts['tw']:g} s, the waveform's at {start:g} s")
            if not (pairs[(time > counts["t0"]) & (time <= start)] == 1).any():
                raise StartupError(f"the deck's window starts at {start:g} s, before the ring first ran with one pulse")
        else:
            start = time[-1] * (1 - STUCK_WINDOW)
        pulses = int(pairs[time >= start].min())
        if counted and pulses != counts["pulses"]:
            raise StartupError(f"the deck found {counts['pulses']:g} pulses in its window, the waveform {pulses}")
        ratio = min(swing(time, waves[net], start) for net in NETS) / vdd
        supply = -average(time, waves["idd"], start)
        started = counted and pulses == 1 and ratio >= START_SWING
        result = {"swing_ratio": ratio, "started": int(started), "pulses": pulses, "supply_ua": 1e6 * supply}
        if counted and pulses == 1:
            estimate = frequency([t for t, sense in found[MEASURED] if sense > 0 and t >= start])
            fine_enough(time[time >= start], 1 / estimate)
            result["freq_hz"] = counts["freq_meas"]
            result["freq_agree_pct"] = 100 * abs(counts["freq_meas"] - estimate) / estimate
    except WaveformError as error:
        raise StartupError(str(error)) from None
    return result


def fine_enough(window, period):
    """Refuses a window whose largest time step is over BASE_STEP and over period / STEPS_PER_PERIOD."""
    largest = float(numpy.max(numpy.diff(window)))
    allowed = max(BASE_STEP, period / STEPS_PER_PERIOD)
    if largest > allowed * (1 + STEP_AGREEMENT):
        raise StartupError(f"the window steps by up to {largest:g} s, over {BASE_STEP:g} s and over "
                           f"1/{STEPS_PER_PERIOD} of its period of {period:g} s")


def count_start(time, pairs, counts):
    """The deck's t1, checked: the kick, a sample after it with one pulse, or the run's end when it has none."""
    t1 = counts["t1"]
    if t1 == counts["t0"]:
        return t1
    if abs(t1 - time[-1]) <= SAMPLE_AGREEMENT * time[-1]:
        return float(time[-1])
    index = int(numpy.argmin(abs(time - t1)))
    if abs(time[index] - t1) > SAMPLE_AGREEMENT * time[-1]:
        raise StartupError(f"the deck counts crossings from {t1:g} s, which is no sample of the waveform")
    if not time[index] > counts["t0"] or pairs[index] != 1:
        raise StartupError(f"the deck counts crossings from {t1:g} s, where the waveform holds {pairs[index]} pulses"
                           f" (the count starts at t0 = {counts['t0']:g} s, or after it at one pulse)")
    return float(time[index])


def measure(folder):
    folder = pathlib.Path(folder)
    return figures(read_counts(folder / COUNTS), read_waves(folder / WAVES))


def lines(result):
    order = ("swing_ratio", "started", "pulses", "freq_hz", "supply_ua", "freq_agree_pct")
    return [f"{name} = {result[name]:.6g}" for name in order if name in result]


def main(argv):
    return post_script(argv, USAGE, "ulvro.startup", lambda folder: lines(measure(folder)), StartupError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
