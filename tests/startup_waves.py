"""Synthetic start-up runs for the tests of ulvro/startup.py: a waveform file and the deck's counts file.

Each net is a clipped sine about VDD/2, so its crossings follow from its period and phase, and its swing is
the clip's span. The counts are worked out here with plain loops, as the deck's control block works them
out, not with the code under test.
"""
import math

NETS = [f"o{k}" for k in range(1, 14)]
VDD = 0.15
T0 = 20e-6
COUNT = 12
WINDOW = 6
CAP = 0.4


def net_wave(time, period, phase, swing):
    """A clipped sine about VDD/2 of peak-to-peak swing (V), or flat at 0 V when period is None."""
    if period is None:
        return 0.0
    value = VDD / 2 + 0.6 * swing * math.sin(2 * math.pi * (time / period - phase))
    return min(VDD / 2 + swing / 2, max(VDD / 2 - swing / 2, value))


def mode_wave(time, period, index, pulses, swing):
    """Net index of a ring running with an odd number of pulses, each stage half a period plus pulses/26 late."""
    phase = index * (0.5 + pulses / 26)
    value = VDD / 2 + 0.6 * swing * math.sin(2 * math.pi * (time * pulses / period - phase))
    return min(VDD / 2 + swing / 2, max(VDD / 2 - swing / 2, value))


def crossing_times(times, values, level, after):
    found = []
    for k in range(1, len(times)):
        if times[k] > after and (values[k - 1] > level) != (values[k] > level):
            t1, t2, v1, v2 = times[k - 1], times[k], values[k - 1], values[k]
            found.append((t1 + (t2 - t1) * (level - v1) / (v2 - v1), v2 > level))
    return found


def pair_counts(waves, level, samples):
    """Neighbouring net pairs on the same side of level, sample by sample."""
    found = []
    for k in range(samples):
        high = [waves[net][k] > level for net in NETS]
        found.append(sum(1 for index in range(13) if high[index] == high[(index + 1) % 13]))
    return found


def write_run(folder, period=1e-3, end=8e-3, step=5e-6, swings=None, order=None, current=-6e-9, flat=False,
              counts_change=None, phases=None, t0=T0, higher=None):
    """Write startup.dat and startup.meas for a ring of 13 nets, each with its own swing, into folder.

    The count starts at t1, at first t0. The stop takes every step whose later sample lies after t1, and the
    window starts at the crossing in each net's sixth such step. With higher = (until, pulses) the ring runs
    in that mode, at pulses times the frequency, before the time until. A window is kept as the deck keeps
    it, with one pulse at or before its start and in it; otherwise t1 becomes the first sample with one
    pulse after the window's start, with the whole waveform in view where the deck sees a segment at a
    time.
    """
    swings = swings or {}
    phases = phases or {}
    times = [k * step for k in range(int(round(end / step)) + 1)]
    waves = {}
    for index, net in enumerate(NETS):
        wave_period = None if flat else period
        phase = phases.get(net, index * 6 / 13)
        waves[net] = [net_wave(t, wave_period, phase, swings.get(net, VDD)) for t in times]
        if higher and not flat:
            until, pulses = higher
            waves[net] = [mode_wave(t, period, index, pulses, swings.get(net, VDD)) if t < until else value
                          for t, value in zip(times, waves[net])]
    vdd = [min(VDD, VDD * t / 10e-6) for t in times]
    names = ["time"] + [f"v({net})" for net in (order or NETS)] + ["v(vdd)", "i(Vdd)"]
    rows = []
    for k, t in enumerate(times):
        values = {"time": t, "v(vdd)": vdd[k], "i(Vdd)": current}
        values.update({f"v({net})": waves[net][k] for net in NETS})
        rows.append(" ".join(f"{values[name]:.12e}" for name in names))
    (folder / "startup.dat").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")

    level = VDD / 2
    pairs = pair_counts(waves, level, len(times))
    counts = {"t0": t0, "count": COUNT, "window": WINDOW, "cap": CAP, "tend": times[-1], "vh": level}
    t1 = t0
    while True:
        found = {net: crossing_times(times, waves[net], level, t1) for net in NETS}
        least = min(COUNT, min(len(found[net]) for net in NETS))
        if least < COUNT:
            break
        tw = max(found[net][WINDOW - 1][0] for net in NETS)
        before = any(t0 < t <= tw and count == 1 for t, count in zip(times, pairs))
        pulses = min(count for t, count in zip(times, pairs) if t >= tw)
        if before and pulses == 1:
            rises = [t for t, rising in found["o1"] if rising and t >= tw]
            counts.update(t1=t1, least=least, tw=tw, pulses=pulses, freq_meas=2 / (rises[2] - rises[0]))
            break
        t1 = next((t for t, count in zip(times, pairs) if t > tw and count == 1), None)
        if t1 is None:
            t1, least = times[-1], 0
            break
    counts.setdefault("t1", t1)
    counts.setdefault("least", least)
    counts.update(counts_change or {})
    text = "".join(f"{name} {value}\n" if isinstance(value, str) else f"{name} {value:.9g}\n"
                   for name, value in counts.items() if value is not None)
    (folder / "startup.meas").write_text(text)
    return counts
