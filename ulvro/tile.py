from mantle.matched import CentroidArray, fingers as row_fingers
from mantle.placer import Group, place
from ulvro.stage import MODEL

TILE = "stb_tile"

# Tile k of the bulk-driven ring holds what ring net o (ok) gates: N0, N1, P0 and P1 of stage k+1 and N2
# and P2 of stage k. Every gate is on o, and so is the tub and the n-well.
DEVICES = {
    "n": {"n0": ("o", "vss", "xnext"), "n1": ("o", "xnext", "onext"), "n2": ("o", "vdd", "x")},
    "p": {"p0": ("o", "vdd", "ynext"), "p1": ("o", "ynext", "onext"), "p2": ("o", "y", "vss")},
}
ENDS = {"n": "vdd", "p": "vss"}  # each row ends on the supply of its stage-k device
SIDES = {"o": "top"}


def groups(devices, kind):
    return [Group(name, devices[name].fingers, devices[name].finger, *nets) for name, nets in DEVICES[kind].items()]


def array(devices, l, kind, contacts=None):
    """One row of the tile as a common-centroid array ending on its stage-k supply; l in nm.

    The placer keeps every device on the row's centre with the fewest diffusion breaks. The stage-k
    device shares no net with the others but its supply, so it gathers at both row ends.
    """
    return CentroidArray(kind, MODEL[kind], l / 1000, groups(devices, kind), ENDS[kind], sides=SIDES,
                         contacts=contacts)


def order(devices, kind):
    """Device names of one row in layout order."""
    return [unit.group for unit in place(groups(devices, kind), 1, ENDS[kind]).rows[0]]


def fingers(devices, kind, dummies=1):
    """One row in layout order, with its dummies on the row's end supply."""
    found = groups(devices, kind)
    return row_fingers(place(found, 1, ENDS[kind]), found, ENDS[kind], SIDES, dummies)[0]
