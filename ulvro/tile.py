from mantle.devices import chain
from ulvro.stage import PlanError

TILE = "stb_tile"

# Tile k of the bulk-driven ring holds what ring net o (ok) gates: N0, N1, P0 and P1 of stage k+1 and N2
# and P2 of stage k. Every gate is on o, and so is the tub and the n-well.
DEVICES = {
    "n": {"n0": ("o", "vss", "xnext"), "n1": ("o", "xnext", "onext"), "n2": ("o", "vdd", "x")},
    "p": {"p0": ("o", "vdd", "ynext"), "p1": ("o", "ynext", "onext"), "p2": ("o", "y", "vss")},
}
ENDS = {"n": "vdd", "p": "vss"}  # each row ends on the supply of its stage-k device
SIDES = {"o": "top"}


def order(devices, kind):
    """Device names of one row in layout order.

    The stage-k device is split evenly between the two row ends, where it shares no net with the rest.
    Between them the stage-(k+1) devices repeat as B A A A A B, which chains without a break and keeps
    both on the row's centre.
    """
    first, second, third = DEVICES[kind]
    counts = [devices[name].fingers for name in (first, second, third)]
    widths = {devices[name].finger for name in (first, second, third)}
    if len(widths) != 1:
        listed = ", ".join(f"{name} {devices[name].finger / 1000:g} um" for name in (first, second, third))
        raise PlanError(f"{kind} fingers of unequal width ({listed}) cannot share the tile's row")
    if counts[0] != 2 * counts[1] or counts[1] % 2 or counts[2] % 2:
        raise PlanError(f"{kind} finger counts {counts[0]}:{counts[1]}:{counts[2]} are not 4j:2j:2i, the counts "
                        "that the tile's row keeps on its centre")
    end = [third] * (counts[2] // 2)
    return end + [second, first, first, first, first, second] * (counts[1] // 2) + end


def fingers(devices, kind, dummies=1):
    """One row in layout order, with its dummies on the row's end supply."""
    return chain(order(devices, kind), DEVICES[kind], ENDS[kind], SIDES, dummies)


def finger_width(devices, kind):
    order(devices, kind)
    return devices[next(iter(DEVICES[kind]))].finger
