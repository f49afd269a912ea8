from mantle.matched import CentroidArray, fingers as row_fingers
from mantle.placer import Group, place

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


def groups(devices, kind):
    """One network's devices as placer groups, one unit per finger."""
    return [Group(name, devices[name].fingers, devices[name].finger, *nets) for name, nets in NETWORKS[kind].items()]


def array(devices, l, kind):
    """One network's row as a common-centroid array; l in nm."""
    return CentroidArray(kind, MODEL[kind], l / 1000, groups(devices, kind), SUPPLY[kind], sides=SIDES[kind],
                         contacts=CONTACTS)


def order(devices, kind):
    """Device names of one network's row in layout order."""
    return [unit.group for unit in place(groups(devices, kind), 1, SUPPLY[kind]).rows[0]]


def stage_cells(sizes):
    """Devices of every stage cell by name: the stage, and one cell for each stage with sizes of its own."""
    cells = {STAGE: sizes.devices}
    for number in sorted(sizes.overrides):
        cells[f"{STAGE}_{number}"] = sizes.overrides[number]
    return cells


def fingers(devices, kind, dummies=1):
    """The row of one network in layout order, dummies included."""
    found = groups(devices, kind)
    return row_fingers(place(found, 1, SUPPLY[kind]), found, SUPPLY[kind], SIDES[kind], dummies)[0]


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
