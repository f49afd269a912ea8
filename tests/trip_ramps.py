"""Ramps written as benches/trip.sp and benches/gain.sp write them, for the tests of ulvro/trip.py and ulvro/gain.py.

Each direction follows a straight inverting transfer clipped to the rails, so its balance point and slope are
known without the code under test.
"""
import math

VDD = 0.1
STEPS = 1000  # points of each direction, VDD / STEPS apart, as the deck's largest step


def clipped(value):
    return min(VDD, max(0.0, value))


def linear(balance, gain):
    """An inverting transfer through (balance, balance) with slope -gain, clipped to the rails."""
    return lambda x: clipped(balance - gain * (x - balance))


def ramp(up, down=None, steps=STEPS, top=VDD):
    """Points (o6, o7) from 0 to top and back, o7 from the transfer of each direction."""
    down = down or up
    rising = [top * k / steps for k in range(steps + 1)]
    falling = rising[::-1][1:]
    return [(x, up(x)) for x in rising] + [(x, down(x)) for x in falling]


def write_ramp(folder, points, supply=VDD, header="time v(o6) v(o7) v(vdd)", times=None):
    """sweep.dat of the points, at times 0, 0.1, 0.2 s and so on unless times are given."""
    times = [k * 0.1 for k in range(len(points))] if times is None else times
    lines = [header] + [f"{t:.8e} {x:.10e} {y:.10e} {supply:.8e}" for t, (x, y) in zip(times, points)]
    (folder / "sweep.dat").write_text("\n".join(lines) + "\n")


def write_ac(folder, bias, gain, degrees=180.0, out=None, frequency=1.0):
    re, im = gain * math.cos(math.radians(degrees)), gain * math.sin(math.radians(degrees))
    out = bias if out is None else out
    (folder / "gain.meas").write_text(f"bias {bias:.10g}\nout {out:.10g}\nfrequency {frequency:g}\n"
                                      f"re {re:.10g}\nim {im:.10g}\n")
