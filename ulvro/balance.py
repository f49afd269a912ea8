import math
import pathlib

import sympy

from mantle.build import ROOT
from mantle.ngspice import NgspiceError, read_columns, run
from mantle.sizing import read_table
from mantle.tech import GRID
from mantle.transfer import TransferError, trip_point
from ulvro.sizes import Device, Sizes, data_of
from ulvro.stage import NETWORKS, SUPPLY, spice_lines

BALANCE_SUPPLY = 0.06  # V
AGREEMENT = 0.10  # largest difference in N unit width between the two methods
TABLE = ROOT / "ulvro" / "acm_lvt_tt.json"
TRIP_DECK = ROOT / "benches" / "trip_60mv.sp"
RAILS = ("vdd", "vss")
COARSE = [4 * 1.5 ** k for k in range(13)]  # um of N unit, 4 to 519
FINE = 9  # widths across the coarse step that holds the balance

# P FINGER PLANS: UNITS, FINGERS PER UNIT, FINGER WIDTH IN NM
PLANS = {
    "eight_1p68": {"p0": (2, 2, 1680), "p1": (1, 2, 1680), "p2": (1, 2, 1680)},
    "one_6p72_3p36": {"p0": (1, 1, 6720), "p1": (1, 1, 3360), "p2": (1, 1, 3360)},
    "four_3p36": {"p0": (2, 1, 3360), "p1": (1, 1, 3360), "p2": (1, 1, 3360)},
    "one_13p44_6p72": {"p0": (1, 1, 13440), "p1": (1, 1, 6720), "p2": (1, 1, 6720)},
}
PLAN_TEXT = {
    "eight_1p68": "P0 four fingers of 1.68 um, P1 and P2 two each",
    "one_6p72_3p36": "P0 one finger of 6.72 um, P1 and P2 one of 3.36 um each",
    "four_3p36": "P0 two fingers of 3.36 um, P1 and P2 one each",
    "one_13p44_6p72": "P0 one finger of 13.44 um, P1 and P2 one of 6.72 um each",
}


class BalanceError(ValueError):
    """A balance that cannot be found."""


def n_finger(sizes, unit_nm):
    """The N finger of a unit width, on the grid, in nm."""
    per_unit = sizes.devices["n0"].fingers_per_unit
    finger = round(unit_nm / per_unit / GRID) * GRID
    if finger <= 0:
        raise BalanceError(f"an N unit of {unit_nm / 1000:g} um leaves no finger")
    return finger


def devices(sizes, plan, unit_nm):
    """The stage's devices with the N unit given and the P fingers of a plan."""
    if plan not in PLANS:
        raise BalanceError(f"no finger plan {plan!r} (plans: {', '.join(PLANS)})")
    finger = n_finger(sizes, unit_nm)
    found = {name: Device(name, device.units, device.fingers_per_unit, finger)
             for name, device in sizes.devices.items() if name in NETWORKS["n"]}
    for name, (units, per_unit, width) in PLANS[plan].items():
        found[name] = Device(name, units, per_unit, width)
    return found


def with_fingers(sizes, fingers):
    """The sizes with every N device at that many fingers per unit, the finger widths unchanged (None: as they are)."""
    if fingers is None:
        return sizes
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise BalanceError(f"N fingers per unit must be a whole number of at least 1, not {fingers!r}")
    found = {name: Device(name, d.units, fingers if name in NETWORKS["n"] else d.fingers_per_unit, d.finger)
             for name, d in sizes.devices.items()}
    return Sizes(data_of(f"{sizes.source}, at {fingers} N fingers per unit", sizes.variant, sizes.stages, sizes.l,
                         found), sizes.origin)


def plan_sizes(sizes, plan, unit_um, ratio, fingers=None):
    """The sizes with the plan's P fingers, the N unit given, N0:N1:N2 as the ratio and, if given, that many N
    fingers per unit."""
    if len(ratio) != 3 or any(isinstance(k, bool) or not isinstance(k, int) or k < 1 for k in ratio):
        raise BalanceError(f"N0:N1:N2 must be three whole numbers of at least 1, not {ratio}")
    found = devices(with_fingers(sizes, fingers), plan, round(unit_um * 1000))
    for name, units in zip(("n0", "n1", "n2"), ratio):
        found[name] = Device(name, units, found[name].fingers_per_unit, found[name].finger)
    source = f"plan {plan}, N unit {unit_um:g} um, N0:N1:N2 {':'.join(map(str, ratio))}"
    return Sizes(data_of(source, sizes.variant, sizes.stages, sizes.l, found), f"{plan} sizes of {sizes.origin}")


def unit_of(devices_):
    n0 = devices_["n0"]
    return n0.fingers_per_unit * n0.finger


# FIRST METHOD: THE FITTED ACM MODEL, SOLVED WITH SYMPY

def network(table, devices_, kind, supply, bulk_driven, tolerance=0.01):
    """Current that leaves the stage's output into one network, with input and output at supply/2.

    Returns the current and the voltage of the network's inner node, which is solved from its node
    equation. Each device takes the fit of its own finger width.
    """
    nets = {net for nets in NETWORKS[kind].values() for net in nets}
    inner = sorted(nets - {"in", "out", *RAILS})
    if len(inner) != 1:
        raise BalanceError(f"the {kind} network must have one inner node, not {inner}")
    node = sympy.Symbol(inner[0], real=True)
    rail = sympy.Rational(repr(supply))
    volts = {"in": rail / 2, "out": rail / 2, "vdd": rail, "vss": sympy.Integer(0), inner[0]: node}
    inflow = 0  # into the inner node
    outflow = 0  # out of the output
    for name, (gate, first, second) in NETWORKS[kind].items():
        device = devices_[name]
        params = table.lookup(kind, device.finger / 1000, tolerance)
        body = volts[gate] if bulk_driven else volts[SUPPLY[kind]]
        through = params.current(volts[gate], volts[second], volts[first], body, device.width / 1000, table.kelvin)
        inflow += through * ((second == inner[0]) - (first == inner[0]))
        outflow += through * ((first == "out") - (second == "out"))
    value = sympy.nsolve(inflow, node, (0, supply), solver="bisect")
    return float(outflow.subs(node, value)), float(value)


def acm_solution(sizes, plan, table, supply=BALANCE_SUPPLY):
    """The N unit at which the fitted model puts equal currents through both networks at supply/2.

    The N network's current scales with the unit at one finger width, so the unit is solved for with the
    N fit nearest its finger, taken again until that nearest fit no longer changes.
    """
    bulk_driven = sizes.variant == "stb"
    unit = sympy.Symbol("W_unit", positive=True)
    guess = unit_of(sizes.devices)
    p_out, y = network(table, devices(sizes, plan, guess), "p", supply, bulk_driven)
    used = None
    for _ in range(10):
        trial = devices(sizes, plan, guess)
        fit = table.lookup("n", trial["n0"].finger / 1000, tolerance=math.inf)
        if used is not None and fit.finger_um == used.finger_um:
            return {"unit_um": width, "finger_um": finger / 1000, "fit_finger_um": fit.finger_um,
                    "current_a": current, "x_v": x, "y_v": y}
        n_out, x = network(table, trial, "n", supply, bulk_driven, tolerance=math.inf)
        solved = sympy.solve(sympy.Eq(unit / (unit_of(trial) / 1000) * n_out + p_out, 0), unit)
        if len(solved) != 1:
            raise BalanceError(f"the balance of plan {plan} has {len(solved)} answers")
        width = float(solved[0])
        current = n_out * width / (unit_of(trial) / 1000)
        finger = n_finger(sizes, width * 1000)
        guess = finger * trial["n0"].fingers_per_unit
        used = fit
    raise BalanceError(f"the balance of plan {plan} moves its N finger from fit to fit without settling")


def acm_balance(sizes, plan, table=None, supply=BALANCE_SUPPLY):
    """The first method's balance, with the N fit of its own finger: a fit more than 1% away is an error."""
    table = table or read_table(TABLE)
    found = acm_solution(sizes, plan, table, supply)
    table.lookup("n", found["finger_um"])
    return found


# SECOND METHOD: THE TRIP POINT OF THE DRAWN STAGE IN NGSPICE

def stage_lines(sizes, plan, unit_nm, tag):
    nets = {"in": "in", "out": f"out_{tag}", "vdd": "vdd", "vss": "vss", "x": f"x_{tag}", "y": f"y_{tag}"}
    return spice_lines(devices(sizes, plan, unit_nm), sizes.l, f"{tag}_", nets, sizes.variant == "stb")


def trips(sizes, widths, folder, deck=TRIP_DECK, supply=BALANCE_SUPPLY):
    """Trip point of the stage at each (plan, N unit in um), from one ngspice run in folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("trip.dat", "stages.spice"):
        (folder / stale).unlink(missing_ok=True)
    lines = [f"* typed by ulvro/balance.py: {sizes.variant} stages at each N unit, one output each"]
    tags = {}
    for index, (plan, width) in enumerate(widths):
        tag = f"s{index}"
        tags[(plan, width)] = tag
        lines.append(f"* {tag}: plan {plan}, N unit {width:g} um")
        lines += stage_lines(sizes, plan, round(width * 1000), tag)
    (folder / "stages.spice").write_text("\n".join(lines) + "\n")
    (folder / deck.name).write_text(deck.read_text())
    run(folder / deck.name, folder)

    columns = read_columns(folder / "trip.dat", ["in", "vdd"] + [f"out_{tag}" for tag in tags.values()])
    if any(abs(value - supply) > 1e-9 for value in columns["vdd"]):
        raise NgspiceError(f"{folder / deck.name}: the stages run at {columns['vdd'][0]} V, not {supply} V")
    found = {}
    for key, tag in tags.items():
        try:
            found[key] = trip_point(columns["in"], columns[f"out_{tag}"])
        except TransferError as error:
            raise BalanceError(f"plan {key[0]} at an N unit of {key[1]:g} um: {error}") from None
    return found


def bracket(points, level):
    """The pair of neighbouring (width, trip) points whose trips span level, trips falling with width."""
    points = sorted(points)
    if any(b[1] >= a[1] for a, b in zip(points, points[1:])):
        raise BalanceError("the trip point does not fall at every step of the N unit: "
                           + ", ".join(f"{w:g} um {1000 * t:.3f} mV" for w, t in points))
    for a, b in zip(points, points[1:]):
        if a[1] >= level >= b[1]:
            return a, b
    raise BalanceError(f"the trip point stays {'above' if points[-1][1] > level else 'under'} "
                       f"{1000 * level:g} mV from {points[0][0]:g} to {points[-1][0]:g} um of N unit "
                       f"({1000 * points[0][1]:.3f} to {1000 * points[-1][1]:.3f} mV)")


def interpolated(a, b, level):
    """The width at which the trip point is level, linear in the log of the width."""
    (w1, t1), (w2, t2) = a, b
    return math.exp(math.log(w1) + (math.log(w2) - math.log(w1)) * (t1 - level) / (t1 - t2))


def drawn(sizes, width):
    """An N unit in um as drawn, with its finger on the grid."""
    return n_finger(sizes, width * 1000) * sizes.devices["n0"].fingers_per_unit / 1000


def dc_balance(sizes, plans, folder, supply=BALANCE_SUPPLY, coarse=COARSE):
    """The N unit at which the drawn stage trips at supply/2, for each plan: one coarse and one fine run."""
    folder = pathlib.Path(folder)
    level = supply / 2
    widths = sorted({drawn(sizes, width) for width in coarse})
    first = trips(sizes, [(plan, width) for plan in plans for width in widths], folder / "coarse", supply=supply)
    spans = {plan: bracket([(w, t) for (p, w), t in first.items() if p == plan], level) for plan in plans}

    fine = []
    for plan, ((w1, _), (w2, _)) in spans.items():
        steps = [w1 * (w2 / w1) ** (k / (FINE - 1)) for k in range(FINE)]
        fine += [(plan, width) for width in sorted({drawn(sizes, step) for step in steps})]
    second = trips(sizes, fine, folder / "fine", supply=supply)

    found = {}
    for plan in plans:
        a, b = bracket([(w, t) for (p, w), t in second.items() if p == plan], level)
        found[plan] = {"unit_um": interpolated(a, b, level), "between_um": (a[0], b[0]),
                       "trips_mv": (1000 * a[1], 1000 * b[1])}
    return found


def difference(acm_um, dc_um):
    """The first method's width against the second's, as a fraction of the second."""
    if not (acm_um > 0 and dc_um > 0):
        raise BalanceError(f"widths of {acm_um} and {dc_um} um cannot be compared")
    return acm_um / dc_um - 1


def agree(acm_um, dc_um):
    return abs(difference(acm_um, dc_um)) <= AGREEMENT
