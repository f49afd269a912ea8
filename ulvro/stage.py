from mantle.devices import chain
from mantle.tech import RuleError

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
STAGE = "st_stage"
MODEL = {"n": NFET, "p": PFET}
SUPPLY = {"n": "vss", "p": "vdd"}
SIDES = {"n": {"in": "top", "out": "bottom"}, "p": {"in": "bottom", "out": "top"}}
CONTACTS = {"in": "left", "out": "right"}  # gate pads face the stage's in and out columns

# gate, diffusion, diffusion
NETWORKS = {
    "n": {"n0": ("in", "vss", "x"), "n1": ("in", "x", "out"), "n2": ("out", "vdd", "x")},
    "p": {"p0": ("in", "vdd", "y"), "p1": ("in", "y", "out"), "p2": ("out", "y", "vss")},
}

# ROW ORDERS: A is device 0, B device 1, C device 2
CENTRED = "ABCAACBA"  # every group on the row's centre
HALF = "ABCA"  # A centred, B and C half a finger pitch either side


class PlanError(RuleError):
    """A finger plan that the stage drawing cannot honour."""


def order(devices, kind):
    """Device names of one network's row in layout order, from the finger counts of the sizes file.

    The rows are interleaved for finger counts 2m:m:m of one finger width. Other plans wait for the
    common-centroid placer and are refused.
    """
    names = list(NETWORKS[kind])
    counts = [devices[name].fingers for name in names]
    widths = {devices[name].finger for name in names}
    plan = ", ".join(f"{name} {devices[name].units} units x {devices[name].fingers_per_unit} fingers"
                     for name in names)
    if len(widths) != 1:
        listed = ", ".join(f"{name} {devices[name].finger / 1000:g} um" for name in names)
        raise PlanError(f"{kind} fingers of unequal width ({listed}) cannot share the stage's row; "
                        "rows of mixed width wait for the common-centroid placer")
    m = counts[1]
    if counts != [2 * m, m, m]:
        raise PlanError(f"{kind} finger counts {counts[0]}:{counts[1]}:{counts[2]} ({plan}) are not of the form "
                        "2m:m:m, the only counts that the stage interleaves until the common-centroid "
                        "placer lands")
    letters = CENTRED * (m // 2) + (HALF if m % 2 else "")
    return [names["ABC".index(letter)] for letter in letters]


def stage_cells(sizes):
    """Devices of every stage cell by name: the stage, and one cell for each stage with sizes of its own."""
    cells = {STAGE: sizes.devices}
    for number in sorted(sizes.overrides):
        cells[f"{STAGE}_{number}"] = sizes.overrides[number]
    return cells


def fingers(devices, kind, dummies=1):
    """The row of one network in layout order, dummies included."""
    return chain(order(devices, kind), NETWORKS[kind], SUPPLY[kind], SIDES[kind], dummies)


def finger_width(devices, kind):
    order(devices, kind)
    return devices[f"{kind}0"].finger


def spice_lines(devices, l, prefix, nets, bulk_driven=False):
    """One X line per active finger, in layout order; nets maps the stage's nets to the caller's.

    A bulk-driven stage ties each body to its own gate, the classic one to its network's supply.
    """
    lines = []
    for kind in ("n", "p"):
        body = None if bulk_driven else SUPPLY[kind]
        lines += finger_lines(fingers(devices, kind), devices, l, MODEL[kind], prefix, nets, body)
    return lines


def finger_lines(row, devices, l, model, prefix, nets, body=None):
    """One X line per active finger of a row, numbered per device; a body of None is the finger's gate."""
    lines = []
    count = {}
    for finger in row:
        if finger.dummy:
            continue
        count[finger.group] = count.get(finger.group, 0) + 1
        width = devices[finger.group].finger / 1000
        name = f"XM{prefix}{finger.group.upper()}_{count[finger.group]}"
        lines.append(f"{name} {nets[finger.right]} {nets[finger.gate]} {nets[finger.left]} "
                     f"{nets[body or finger.gate]} {model} W={width:g} L={l / 1000:g}")
    return lines
