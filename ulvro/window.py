"""The start window of the ring: the N unit widths at which it starts at every corner, for each P finger plan.

    python -m ulvro.window VARIANT [--plans A,B] [--ratio 2:1:1] [--jobs N] [--report FILE]
    python -m ulvro.window VARIANT --supplies --plans PLAN --unit UM [--ratio 2:1:1] [--corners sf,fs]

Each point is one run of benches/startup.sp on the schematic ring at drawn finger widths, typed from the
committed sizes file with the plan's P fingers, the N unit given and N0:N1:N2 as asked. The N unit is
swept over one fixed range, and each edge of a window is then bisected until it is known to within
1 um. The sf and fs corners, which bound the window, run at every width; tt, ss and ff run where both of
them started, since a width at which either is stuck lies outside the window whatever the others do.
Every run has a folder of its own under build/window-run and one ngspice thread, and the runs are spread
over the cores that the process may run on. A run whose deck and netlist are unchanged is read again, not
simulated again.
"""
import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import pathlib
import sys

from mantle.build import ROOT
from mantle.magic import usable_cores
from mantle.ngspice import NgspiceError, run
from mantle.output import write_text
from mantle.placer import PlacementError
from ulvro.balance import (BALANCE_SUPPLY, PLAN_TEXT, PLANS, BalanceError, dc_balance, n_finger, plan_sizes,
                           unit_of, with_fingers)
from ulvro.netlists import ring
from ulvro.size import unwritable, writable
from ulvro.sizes import SizesError, count_of, load, ratio_of
from ulvro.startup import StartupError, measure

DECK = ROOT / "benches" / "startup.sp"
RUNS = ROOT / "build" / "window-run"
VARIANTS = ("st", "stb")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIRST = ("sf", "fs")  # the corners that bound the window, run at every width; the others where both started
FIGURES = ("started", "swing_ratio")  # what the study reads of a run
SUPPLY = 0.15  # V, the start row's
LOW, HIGH, STEP = 20.0, 200.0, 1.1  # um of N unit, and the largest ratio between neighbouring widths
EDGE = 1.0  # um to which each window edge is bisected
TEMP = 27
CAP_LINE = "let cap = 400m"
KICK_LINE = "Ikick 0 o1 PULSE(0 100p 10u 1n 1n 10u 1)"
KICKS = (("o1", 1), ("o7", 1), ("o1", -1))  # the bench's kick, then on another net, then of the other sign
MARGIN_SUPPLIES = (0.15, 0.13, 0.11, 0.09)
MARGIN_CAP = 4.0  # s, for the slower rings under 150 mV


class WindowError(ValueError):
    """A study that cannot be made."""


# THE SWEEP AND ITS WINDOWS

def sweep(low=LOW, high=HIGH, step=STEP):
    """Widths from low to high, in steps of at most the given ratio, both ends included."""
    if not 0 < low < high or step <= 1:
        raise WindowError(f"a sweep from {low:g} to {high:g} um in steps of {step:g} cannot be made")
    count = math.ceil(math.log(high / low) / math.log(step) - 1e-12)
    return [low * (high / low) ** (k / count) for k in range(count + 1)]


class Window:
    """Widths at which every corner started, with the failing widths just outside (None at a sweep's end)."""

    __slots__ = ("low", "high", "below", "above")

    def __init__(self, low, high, below, above):
        self.low, self.high, self.below, self.above = low, high, below, above

    @property
    def width(self):
        return self.high - self.low

    @property
    def centre(self):
        return (self.low + self.high) / 2

    def __eq__(self, other):
        return isinstance(other, Window) and all(getattr(self, k) == getattr(other, k) for k in self.__slots__)

    def __repr__(self):
        return f"Window({self.low:g} to {self.high:g} um, below {self.below}, above {self.above})"


def windows(points):
    """The windows of a sweep, in rising width, from (width, started at every corner) pairs in any order."""
    ordered = sorted(points)
    widths = [width for width, _ in ordered]
    if len(set(widths)) != len(widths):
        raise WindowError("the sweep holds one width twice")
    found = []
    start = None
    for index, (width, started) in enumerate(ordered):
        if started and start is None:
            start = index
        if start is not None and (not started or index == len(ordered) - 1):
            end = index if started else index - 1
            below = ordered[start - 1][0] if start > 0 else None
            above = ordered[end + 1][0] if end + 1 < len(ordered) else None
            found.append(Window(ordered[start][0], ordered[end][0], below, above))
            start = None
    return found


def widest(found):
    """The widest window, the first in rising width of two equally wide; None when there is none."""
    best = None
    for window in sorted(found, key=lambda w: w.low):
        if best is None or window.width > best.width:
            best = window
    return best


def margins(window, balance):
    """Distance of a balance to the window's edges, in percent of the balance: both positive when inside."""
    return {"low_pct": 100 * (balance - window.low) / balance, "high_pct": 100 * (window.high - balance) / balance}


def nearest(found, balance):
    """The window that holds the balance, or else the one whose nearer edge is closest to it; None if none."""
    def distance(window):
        edges = margins(window, balance)
        return 0 if min(edges.values()) >= 0 else min(abs(value) for value in edges.values())
    best = None
    for window in sorted(found, key=lambda w: w.low):
        if best is None or distance(window) < distance(best):
            best = window
    return best


# ONE RUN

class Point:
    """One run: a finger plan at an N unit, a corner and a supply."""

    __slots__ = ("variant", "plan", "ratio", "unit", "corner", "vdd", "cap", "kick", "fingers")

    def __init__(self, variant, plan, ratio, unit, corner, vdd=SUPPLY, cap=None, kick=KICKS[0], fingers=None):
        # each of these names a part of the run's folder, so none is taken unchecked
        for what, value, known in (("variant", variant, VARIANTS), ("finger plan", plan, PLANS),
                                   ("corner", corner, CORNERS)):
            if value not in known:
                raise WindowError(f"no {what} {value!r} ({what}s: {', '.join(known)})")
        self.variant, self.plan, self.ratio, self.unit = variant, plan, tuple(ratio), unit
        self.corner, self.vdd, self.cap, self.kick, self.fingers = corner, vdd, cap, tuple(kick), fingers

    def folder(self, root=None):
        root = RUNS if root is None else root
        ratio = "-".join(map(str, self.ratio))
        kick = "" if self.kick == KICKS[0] else f"_kick{'-' if self.kick[1] < 0 else '+'}{self.kick[0]}"
        fingers = f"_{self.fingers}f" if self.fingers else ""
        return (pathlib.Path(root) / self.variant / f"{self.plan}_{ratio}{fingers}" /
                f"{self.corner}_{round(1000 * self.vdd)}mv_{self.unit:.3f}um{kick}")


def merged(netlist):
    """The ring with the parallel fingers of each device in each stage as one kit instance with m = count.

    Fingers of one device share gate, body, model, W and L, and their drain and source are the same two
    nets in either order, so they are one device of the kit in parallel. The study runs this form to keep
    its runs short; signoff runs the ring as typed. Each instance keeps the drawn finger width.
    """
    lines, found = [], {}
    for line in netlist.splitlines():
        if not line.startswith("X"):
            lines.append(line)
            continue
        fields = line.split()
        if len(fields) != 8 or "_" not in fields[0] or not fields[0].rsplit("_", 1)[1].isdigit():
            raise WindowError(f"a ring line is not one numbered finger with four nets, a model, W and L: {line!r}")
        name = fields[0].rsplit("_", 1)[0]
        d, g, s, b = fields[1:5]
        key = (min(d, s), max(d, s), g, b, *fields[5:])
        if name not in found:
            found[name] = [key, 0, len(lines)]
            lines.append(None)
        if found[name][0] != key:
            raise WindowError(f"the fingers of {name} do not share their nets, model and sizes: {line!r}")
        found[name][1] += 1
    for name, ((d, s, g, b, model, *sizes), count, index) in found.items():
        lines[index] = f"{name} {d} {g} {s} {b} {model} {' '.join(sizes)} m={count}"
    return "\n".join(lines) + "\n"


def drawn_unit(sizes, unit_um):
    """An N unit in um as the stage draws it, its finger on the grid."""
    return n_finger(sizes, unit_um * 1000) * sizes.devices["n0"].fingers_per_unit / 1000


def deck_text(point, bench=None):
    """The bench with the kit's corner, the temperature and the supply, as signoff gives them."""
    bench = (bench or DECK.read_text()).splitlines()
    for line in (CAP_LINE, KICK_LINE):
        if bench.count(line) != 1:
            raise WindowError(f"{DECK.name} must hold the line {line!r} once")
    if point.cap is not None:
        bench[bench.index(CAP_LINE)] = f"let cap = {point.cap:g}"
    net, sign = point.kick
    if point.kick != KICKS[0]:
        bench[bench.index(KICK_LINE)] = f"Ikick 0 {net} PULSE(0 {'-' if sign < 0 else ''}100p 10u 1n 1n 10u 1)"
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise WindowError("PDK_ROOT is not set, so the kit's models cannot be found")
    head = [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {point.corner}", f".temp {TEMP}",
            f".param vdd={point.vdd:g}", ".include ring.spice"]
    return "\n".join(bench[:1] + head + bench[1:]) + "\n"


def run_key(deck, netlist):
    """A digest of what ngspice reads: the deck and the ring with their comment lines left out."""
    kept = [line for line in (deck + netlist).splitlines() if not line.startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def cached(path, key):
    """The figures of an earlier run of the same deck and netlist, or None where there are none to trust.

    A file cut short or garbled is not trusted, so its point is run again and the file replaced.
    """
    try:
        kept = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(kept, dict) or kept.get("key") != key:
        return None
    figures = kept.get("figures")
    if not isinstance(figures, dict) or any(name not in figures for name in FIGURES):
        return None
    return figures


def run_point(point, sizes, root=None):
    """The figures of one run, simulated once for each deck and netlist."""
    netlist = merged(ring(plan_sizes(sizes, point.plan, point.unit, point.ratio, point.fingers)))
    deck = deck_text(point)
    key = run_key(deck, netlist)
    folder = point.folder(root)
    done = folder / "figures.json"
    kept = cached(done, key)
    if kept is not None:
        return kept
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("figures.json", "startup.dat", "startup.meas"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "ring.spice").write_text(netlist)
    (folder / "startup.sp").write_text(deck)
    run(folder / "startup.sp", folder)
    figures = measure(folder)
    write_text(done, json.dumps({"key": key, "figures": figures}) + "\n")
    return figures


def run_all(points, sizes, jobs):
    """The figures of every point, by point, with the runs spread over jobs workers."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_point, point, sizes): point for point in points}
        found = {}
        for future in concurrent.futures.as_completed(futures):
            point = futures[future]
            try:
                found[point] = future.result()
            except (NgspiceError, StartupError, WindowError) as error:
                raise WindowError(f"{point.folder()}: {error}") from None
    return found


# THE STUDY

def base_sizes(variant, fingers):
    """The committed sizes at that many N fingers per unit (None: the committed count), and that count."""
    committed = load(variant)
    try:
        sizes = with_fingers(committed, fingers)
    except SizesError as error:
        raise WindowError(f"at {fingers} N fingers per unit, {error}") from None
    return sizes, sizes.devices["n0"].fingers_per_unit


def checked(variant, plans, ratio, units, fingers):
    """Refuse before the first run what a run would refuse.

    Every plan's sizes are checked at every unit, its ring is typed once, and the deck is typed once.
    """
    sizes, fingers = base_sizes(variant, fingers)
    for plan in plans:
        for unit in units:
            plan_sizes(sizes, plan, unit, ratio)
        merged(ring(plan_sizes(sizes, plan, units[0], ratio)))
    deck_text(Point(variant, plans[0], ratio, units[0], FIRST[0], fingers=fingers))


def study(variant, plans, ratio, jobs, corners=CORNERS, fingers=None):
    """Sweep and bisected edges of every plan: {plan: {"points": {unit: {corner: figures}}, "windows": [...]}}."""
    sizes, fingers = base_sizes(variant, fingers)
    for plan in plans:
        if plan not in PLANS:
            raise WindowError(f"no finger plan {plan!r} (plans: {', '.join(PLANS)})")
    units = sorted({drawn_unit(sizes, width) for width in sweep()})
    checked(variant, plans, ratio, units, fingers)
    results = {plan: {} for plan in plans}

    def measure_units(wanted):
        # the corners that bound the window first; the others only where both of those started
        for group in (FIRST, tuple(c for c in corners if c not in FIRST)):
            points = [Point(variant, plan, ratio, unit, corner, fingers=fingers) for plan, unit in wanted
                      for corner in group
                      if group == FIRST or all(results[plan][unit][c]["started"] == 1 for c in FIRST)]
            for point, figures in run_all(points, sizes, jobs).items():
                results[point.plan].setdefault(point.unit, {})[point.corner] = figures

    def started(plan, unit):
        return all(corner in results[plan][unit] and results[plan][unit][corner]["started"] == 1
                   for corner in corners)

    measure_units([(plan, unit) for plan in plans for unit in units])
    while True:
        wanted = []
        for plan in plans:
            for window in windows([(unit, started(plan, unit)) for unit in results[plan]]):
                for inside, outside in ((window.low, window.below), (window.high, window.above)):
                    if outside is not None and abs(inside - outside) > EDGE:
                        middle = drawn_unit(sizes, (inside + outside) / 2)
                        if middle not in results[plan]:
                            wanted.append((plan, middle))
        if not wanted:
            break
        measure_units(sorted(set(wanted)))
    base = plan_sizes(sizes, plans[0], unit_of(sizes.devices) / 1000, ratio)
    balances = dc_balance(base, plans, RUNS / variant / f"balance_{'-'.join(map(str, ratio))}_{fingers}f")
    return {plan: {"points": results[plan], "balance": balances[plan]["unit_um"],
                   "windows": windows([(unit, started(plan, unit)) for unit in results[plan]])} for plan in plans}


def supplies(variant, plan, ratio, unit, jobs, corners, levels=MARGIN_SUPPLIES, fingers=None):
    """The figures of each corner at each supply, for one plan at one N unit."""
    sizes, fingers = base_sizes(variant, fingers)
    unit = drawn_unit(sizes, unit)
    checked(variant, [plan], ratio, [unit], fingers)
    points = [Point(variant, plan, ratio, unit, corner, vdd, None if vdd == SUPPLY else MARGIN_CAP, fingers=fingers)
              for corner in corners for vdd in levels]
    return {(p.corner, p.vdd): figures for p, figures in run_all(points, sizes, jobs).items()}


def kicks(variant, plan, ratio, unit, jobs, corners, fingers=None):
    """The figures of each corner with the bench's kick, with it on o7, and with its sign turned (R11)."""
    sizes, fingers = base_sizes(variant, fingers)
    unit = drawn_unit(sizes, unit)
    checked(variant, [plan], ratio, [unit], fingers)
    points = [Point(variant, plan, ratio, unit, corner, kick=kick, fingers=fingers) for corner in corners
              for kick in KICKS]
    return {(p.corner, p.kick): figures for p, figures in run_all(points, sizes, jobs).items()}


# REPORT

def cell(figures):
    if figures is None:
        return "not run"
    mark = "starts" if figures["started"] == 1 else "stuck"
    return f"{mark} {figures['swing_ratio']:.2f}"


def report(variant, ratio, fingers, found, corners=CORNERS):
    lines = [f"# Start window of {variant} at {1000 * SUPPLY:g} mV, 27 C, N0:N1:N2 {':'.join(map(str, ratio))}, "
             f"{fingers} N fingers per unit",
             "", f"typed by ulvro/window.py (python -m ulvro.window {variant} --plans {','.join(found)} "
                 f"--ratio {':'.join(map(str, ratio))} --fingers {fingers}); each cell is the run's verdict and "
                 "its swing ratio", ""]
    for plan, result in found.items():
        lines += [f"## {plan}: {PLAN_TEXT[plan]}", "", "| N unit (um) | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for unit in sorted(result["points"]):
            row = result["points"][unit]
            lines.append(f"| {unit:.3f} | " + " | ".join(cell(row.get(c)) for c in corners) + " |")
        lines.append("")
        if not result["windows"]:
            lines.append(f"No window from {LOW:g} to {HIGH:g} um.")
        for window in result["windows"]:
            below = f"{window.below:.3f}" if window.below is not None else "none (end of the sweep)"
            above = f"{window.above:.3f}" if window.above is not None else "none (end of the sweep)"
            lines.append(f"Window {window.low:.3f} to {window.high:.3f} um ({window.width:.3f} um wide); "
                         f"stuck below at {below}, above at {above}.")
        if len(result["windows"]) > 1:
            wide = widest(result["windows"])
            lines.append(f"The widest is {wide.low:.3f} to {wide.high:.3f} um.")
        balance = result["balance"]
        lines.append(f"Balance at {1000 * BALANCE_SUPPLY:g} mV, tt (trip point of the drawn stage): {balance:.2f} um.")
        near = nearest(result["windows"], balance)
        if near is not None:
            edges = margins(near, balance)
            where = "inside" if min(edges.values()) >= 0 else "outside"
            lines.append(f"It lies {where} the window {near.low:.3f} to {near.high:.3f} um: {edges['low_pct']:+.1f}% "
                         f"to its low edge and {edges['high_pct']:+.1f}% to its high edge, in percent of the balance.")
        lines.append("")
    return "\n".join(lines)


def names_of(text, known, what):
    """Names from comma-separated text, each known and given once; empty items are passed over."""
    found = [name for name in text.split(",") if name]
    if not found:
        raise argparse.ArgumentTypeError(f"{text!r} names no {what}: give one or more of {', '.join(known)}")
    for name in found:
        if name not in known:
            raise argparse.ArgumentTypeError(f"no {what} {name!r} ({what}s: {', '.join(known)})")
        if found.count(name) > 1:
            raise argparse.ArgumentTypeError(f"{text!r} names the {what} {name} twice")
    return found


def plans_of(text):
    return names_of(text, PLANS, "finger plan")


def corners_of(text):
    return names_of(text, CORNERS, "corner")


def parser():
    found = argparse.ArgumentParser(prog="python -m ulvro.window", description=__doc__.split("\n\n")[0])
    found.add_argument("variant", choices=VARIANTS)
    found.add_argument("--plans", type=plans_of, default=",".join(PLANS), help="comma-separated finger plans")
    found.add_argument("--ratio", type=ratio_of, default=(2, 1, 1), help="N0:N1:N2 in units (default 2:1:1)")
    found.add_argument("--fingers", type=count_of, help="N fingers per unit (default: the committed sizes file's)")
    found.add_argument("--jobs", type=int, default=usable_cores(),
                       help="ngspice runs at once (default: the cores that this process may run on)")
    found.add_argument("--report", metavar="FILE", help="write the window tables to FILE as well")
    found.add_argument("--supplies", action="store_true",
                       help="the corners at 150, 130, 110 and 90 mV for one plan at --unit, instead of the sweep")
    found.add_argument("--kicks", action="store_true",
                       help="the corners with the kick on o1, on o7 and of the other sign, for one plan at --unit")
    found.add_argument("--unit", type=float, help="N unit in um for --supplies and --kicks")
    found.add_argument("--corners", type=corners_of, help="corners for --supplies and --kicks (default sf,fs)")
    return found


def point_study(arguments, plan, corners):
    """The supplies or kicks study of one plan at one N unit, as a table with its command."""
    fingers = base_sizes(arguments.variant, arguments.fingers)[1]
    ratio = ":".join(map(str, arguments.ratio))
    what = "--kicks" if arguments.kicks else "--supplies"
    command = (f"python -m ulvro.window {arguments.variant} {what} --plans {plan} --unit {arguments.unit:g} "
               f"--ratio {ratio} --fingers {fingers} --corners {','.join(corners)}")
    if arguments.kicks:
        found = kicks(arguments.variant, plan, arguments.ratio, arguments.unit, arguments.jobs, corners, fingers)
        title = f"at {1000 * SUPPLY:g} mV with the kick on o1, on o7 and of the other sign"
        heads = [f"{'+' if s > 0 else '-'}100 pA into {n}" for n, s in KICKS]
        rows = {corner: [found[(corner, k)] for k in KICKS] for corner in corners}
    else:
        found = supplies(arguments.variant, plan, arguments.ratio, arguments.unit, arguments.jobs, corners,
                         fingers=fingers)
        title = "at each supply"
        heads = [f"{round(1000 * v)} mV" for v in MARGIN_SUPPLIES]
        rows = {corner: [found[(corner, v)] for v in MARGIN_SUPPLIES] for corner in corners}
    lines = [f"# {arguments.variant}, plan {plan}, N unit {arguments.unit:g} um, {fingers} N fingers per unit, "
             f"N0:N1:N2 {ratio}: {title}", "",
             f"typed by ulvro/window.py ({command}); each cell is the run's verdict and its swing ratio", "",
             "| corner | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    lines += [f"| {corner} | " + " | ".join(cell(figures) for figures in rows[corner]) + " |" for corner in corners]
    return "\n".join(lines)


def main(argv):
    arguments = parser().parse_args(argv)
    plans = arguments.plans
    single = arguments.supplies or arguments.kicks
    if arguments.jobs < 1:
        parser().error("--jobs must be at least 1")
    if arguments.supplies and arguments.kicks:
        parser().error("--supplies and --kicks are two studies: ask for one")
    if not single and (arguments.unit is not None or arguments.corners is not None):
        parser().error("--unit and --corners go with --supplies or --kicks")
    if single and (len(plans) != 1 or arguments.unit is None):
        parser().error("--supplies and --kicks need one plan in --plans and --unit")
    if arguments.unit is not None and not (math.isfinite(arguments.unit) and arguments.unit > 0):
        parser().error(f"--unit must be a finite width in um above 0, not {arguments.unit:g}")
    if arguments.report is not None:
        if not arguments.report.strip() or arguments.report.endswith(os.sep):
            parser().error(f"--report must name a file, not {arguments.report!r}")
        if not writable(arguments.report, "ulvro.window"):
            return 1
    try:
        if single:
            text = point_study(arguments, plans[0], arguments.corners or list(FIRST))
        else:
            found = study(arguments.variant, plans, arguments.ratio, arguments.jobs, fingers=arguments.fingers)
            text = report(arguments.variant, arguments.ratio, base_sizes(arguments.variant, arguments.fingers)[1],
                          found)
    except (WindowError, BalanceError, SizesError, PlacementError, OSError) as error:
        print(f"ulvro.window: {error}", file=sys.stderr)
        return 1
    print(text)
    if arguments.report is not None:
        try:
            write_text(arguments.report, text + "\n")
        except OSError as error:
            print(f"ulvro.window: cannot write {arguments.report}: {unwritable(arguments.report, error)}",
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
