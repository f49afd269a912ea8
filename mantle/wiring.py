from mantle.layout import Box
from mantle.tech import RuleError, rule, snap_down
from mantle.wells import CLEARANCE, GuardRing

STRAP = 2 * rule("m2.4") + rule("via.1a")  # met2 strap height over a via
STRAP_PITCH = STRAP + rule("m2.2")
VIA_PITCH = rule("via.1a") + rule("via.2")
STRAP_MARGIN = STRAP // 2 - rule("m2.4") + rule("via.5a")  # strap centre to a stripe end, for via.5a
COLUMN = 2 * rule("via.4a") + rule("via.1a")  # met1 column width
COLUMN_PITCH = COLUMN + rule("m1.2")
OVERHANG = rule("via.1a") // 2 + rule("via.5a")  # column beyond the centre of its last via


def via(cell, x, y):
    """A via1 centred near (x, y) with met2 landing; the met1 below is the caller's."""
    s = rule("via.1a")
    x1, y1 = snap_down(x - s // 2), snap_down(y - s // 2)
    cell.box("via", Box(x1, y1, x1 + s, y1 + s))
    return Box(x1, y1, x1 + s, y1 + s)


def encloses(metal, hole):
    """via.4a on every side and via.5a on one pair of opposite sides."""
    margins = (hole.x1 - metal.x1, metal.x2 - hole.x2, hole.y1 - metal.y1, metal.y2 - hole.y2)
    if min(margins) < rule("via.4a"):
        return False
    return min(margins[:2]) >= rule("via.5a") or min(margins[2:]) >= rule("via.5a")


def strap(cell, y, x1, x2, drops=()):
    """A horizontal met2 strap centred on y from x1 to x2, with a via onto each met1 box in drops.

    The strap grows past x1 or x2 where a via at a drop's centre needs it.
    """
    y1 = snap_down(y - STRAP // 2)
    holes = []
    for metal in drops:
        hx = snap_down(metal.x1 + metal.width // 2 - rule("via.1a") // 2)
        hole = Box(hx, y1 + rule("m2.4"), hx + rule("via.1a"), y1 + rule("m2.4") + rule("via.1a"))
        if not encloses(metal, hole):
            raise ValueError(f"strap at y {y} misses the met1 at {metal}")
        holes.append(hole)
        x1 = min(x1, hole.x1 - rule("m2.5"))
        x2 = max(x2, hole.x2 + rule("m2.5"))
    box = cell.box("met2", Box(x1, y1, x2, y1 + STRAP))
    for hole in holes:
        cell.box("via", hole)
    return box


def column(cell, x, y1, y2, width=COLUMN):
    """A vertical met1 bar for joining straps outside the guard rings."""
    x1 = snap_down(x - width // 2)
    return cell.box("met1", Box(x1, y1, x1 + width, y2))


def levels(geometry, nets, below):
    """Centre y of the met2 strap of each net of a row, nets given bottom up.

    The straps are spread across the diffusion where all of them fit. Otherwise the first `below` nets go
    under the row and the rest over it, a strap pitch apart from the gate strap band outward, and the
    stripes must be lengthened to them (see reach).
    """
    diff = geometry.diff
    if len(nets) == 1:
        return {nets[0]: snap_down(diff.cy)}
    span = diff.height - 2 * STRAP_MARGIN
    if span >= (len(nets) - 1) * STRAP_PITCH:
        step = span // (len(nets) - 1)
        return {net: snap_down(diff.y1 + STRAP_MARGIN + k * step) for k, net in enumerate(nets)}
    found = {}
    for k, net in enumerate(reversed(nets[:below])):
        found[net] = snap_down(geometry.band("bottom").cy - (k + 1) * STRAP_PITCH)
    for k, net in enumerate(nets[below:]):
        found[net] = snap_down(geometry.band("top").cy + (k + 1) * STRAP_PITCH)
    return found


def reach(geometry, net, y):
    """The net's met1 stripes, each lengthened where needed to hold a via under a strap centred on y.

    A lengthened stripe that would come within m1.2 of any gate pad, of its own net too, is refused.
    """
    strap_y1 = snap_down(y - STRAP // 2)
    low = strap_y1 + rule("m2.4") - rule("via.5a")
    high = strap_y1 + rule("m2.4") + rule("via.1a") + rule("via.5a")
    stripes = []
    for stripe in geometry.metal_of(net):
        grown = Box(stripe.x1, min(stripe.y1, low), stripe.x2, max(stripe.y2, high))
        for (gate, _), pad in geometry.pads.items():
            if grown.grown(rule("m1.2")).overlaps(pad):
                raise RuleError(f"the met1 stripe of {net!r}, lengthened to its strap at y {y}, comes within "
                                f"m1.2 ({rule('m1.2')} nm) of the gate pad of {gate!r}")
        stripes.append(grown)
    return stripes


class StrappedRow:
    """A row planned at (x0, y0) with the strap level of each of its nets and the stripes lengthened to them.

    row is anything with plan(x0, y0), such as a FingerRow or a Mosfet. The extent covers the lengthened
    stripes; the straps themselves are the cell's.
    """

    def __init__(self, row, nets, below, x0=0, y0=0):
        self.row = row
        self.geometry = row.plan(x0, y0)
        self.levels = levels(self.geometry, nets, below)
        self.drops = {net: reach(self.geometry, net, y) for net, y in self.levels.items()}
        self.extent = self.geometry.extent
        for stripes in self.drops.values():
            for stripe in stripes:
                self.extent = self.extent.union(stripe)

    def draw(self, cell):
        for layer, box in self.geometry.shapes:
            cell.box(layer, box)
        for stripes in self.drops.values():
            for stripe in stripes:
                cell.box("met1", stripe)


class RingedRow:
    """A one-row array in a guard ring, each net on a met1 column outside the ring.

    nets are the row's diffusion nets for its met2 straps, bottom up, and left and right the column nets
    from the ring outward. Every gate pad is strapped on met2 to its net's column, so two gate nets must
    take opposite strap sides. The ring's net is strapped to the ring and needs no column.
    """

    def __init__(self, cell, array, nets, below, ring, left=(), right=(), x0=0, y0=0):
        self.row = StrappedRow(array, nets, below, x0, y0)
        self.row.draw(cell)
        geometry = self.row.geometry
        self.ring = GuardRing(*ring).draw(cell, self.row.extent.grown(CLEARANCE), self.row.geometry.taps)
        edge = self.ring.outer.grown(rule("difftap.10") if ring[0] == "n" else 0)

        # COLUMNS
        x = {}
        for k, net in enumerate(left):
            x[net] = edge.x1 - rule("m1.2") - COLUMN // 2 - k * COLUMN_PITCH
        for k, net in enumerate(right):
            x[net] = edge.x2 + rule("m1.2") + COLUMN // 2 + k * COLUMN_PITCH
        stops = {net: [] for net in x}
        for (net, _), pad in geometry.pads.items():
            if net not in stops:
                raise ValueError(f"gate net {net!r} has no column")
            stops[net].append(pad.cy)
        for net, y in self.row.levels.items():
            if net in stops:
                stops[net].append(y)
        self.columns = {net: column(cell, x[net], min(ys) - OVERHANG, max(ys) + OVERHANG)
                        for net, ys in stops.items() if ys}

        # GATES TO THEIR COLUMNS
        for (net, _), pad in geometry.pads.items():
            found = self.columns[net]
            strap(cell, pad.cy, min(pad.x1, found.x1), max(pad.x2, found.x2), [pad, found])

        # DIFFUSIONS TO THEIR COLUMNS, THE RING'S NET TO THE RING
        for net, y in self.row.levels.items():
            x1, x2, drops = geometry.diff.x1, geometry.diff.x2, list(self.row.drops[net])
            if net == self.ring.net:
                x1, x2 = self.ring.outer.x1, self.ring.outer.x2
                drops += [self.ring.segments["left"], self.ring.segments["right"]]
            if net in self.columns:
                x1, x2 = min(x1, self.columns[net].x1), max(x2, self.columns[net].x2)
                drops.append(self.columns[net])
            strap(cell, y, x1, x2, drops)

        cell.arrays.append(array.entry([geometry], self.ring))
        for net, found in self.columns.items():
            cell.port(net, "met1", found)
        side = self.ring.segments["bottom"]
        cell.port(self.ring.net, "met1", Box(side.x1, side.y1, side.x1 + side.height, side.y2))
