from mantle.layout import Box, Cell
from mantle.tech import rule
from mantle.wells import CLEARANCE, GuardRing
from mantle.wiring import COLUMN, COLUMN_PITCH, OVERHANG, StrappedRow, column, strap
from ulvro.sizes import load
from ulvro.stage import SIDES, STAGE, array, stage_cells

NAME = STAGE
VARIANTS = ("st",)

ROW_NETS = {"n": ("vss", "x", "out", "vdd"), "p": ("vdd", "y", "out", "vss")}  # strap order, bottom up
BELOW = 2  # straps that leave a narrow row go half under it and half over it


class Row(StrappedRow):
    """One network's row at y0, with its straps' levels."""

    def __init__(self, devices, l, kind, y0):
        self.kind = kind
        super().__init__(array(devices, l, kind), ROW_NETS[kind], BELOW, 0, y0)

    def pad(self, net):
        return self.geometry.pads[(net, SIDES[self.kind][net])]


def names(variant):
    return list(stage_cells(load(variant)))


def warnings(variant):
    return load(variant).warnings()


def build(variant="st", name=NAME):
    return draw(load(variant), name)


def draw(sizes, name=NAME):
    cells = stage_cells(sizes)
    if name not in cells:
        raise ValueError(f"{name} is not a stage cell of {sizes.origin} (cells: {', '.join(cells)})")
    devices = cells[name]
    cell = Cell(name)
    guards = {"n": GuardRing("p", "vss"), "p": GuardRing("n", "vdd")}

    # N ROW IN A P+ RING
    n = Row(devices, sizes.l, "n", 0)
    n.draw(cell)
    rings = {"n": guards["n"].draw(cell, n.extent.grown(CLEARANCE), n.geometry.taps)}

    # P ROW IN AN N+ RING ABOVE, ITS WELL ONE DIFFTAP.11 FROM THE P+ RING
    well = rule("difftap.10")
    below_row = CLEARANCE + guards["p"].width + well - Row(devices, sizes.l, "p", 0).extent.y1
    p = Row(devices, sizes.l, "p", rings["n"].outer.y2 + rule("difftap.11") + below_row)
    p.draw(cell)
    rings["p"] = guards["p"].draw(cell, p.extent.grown(CLEARANCE), p.geometry.taps)

    # COLUMNS OUTSIDE BOTH RINGS
    left = min(rings["n"].outer.x1, rings["p"].outer.x1 - well) - rule("m1.2") - COLUMN // 2
    right = max(rings["n"].outer.x2, rings["p"].outer.x2 + well) + rule("m1.2") + COLUMN // 2
    x = {"in": left, "vdd": left - COLUMN_PITCH, "out": right, "vss": right + COLUMN_PITCH}
    stops = {
        "in": (n.pad("in").cy, p.pad("in").cy),
        "out": (n.pad("out").cy, p.pad("out").cy, n.levels["out"], p.levels["out"]),
        "vdd": (n.levels["vdd"], p.levels["vdd"]),
        "vss": (n.levels["vss"], p.levels["vss"]),
    }
    cols = {net: column(cell, x[net], min(ys) - OVERHANG, max(ys) + OVERHANG) for net, ys in stops.items()}

    # GATES TO THE COLUMNS
    for row in (n, p):
        for net in ("in", "out"):
            pad, col = row.pad(net), cols[net]
            strap(cell, pad.cy, min(pad.x1, col.x1), max(pad.x2, col.x2), [pad, col])

    # DIFFUSIONS: EACH STRAP REACHES ITS COLUMN, AND THE ROW'S SUPPLY ALSO ITS RING
    for row in (n, p):
        ring, diff = rings[row.kind], row.geometry.diff
        for net, y in row.levels.items():
            x1, x2, drops = diff.x1, diff.x2, list(row.drops[net])
            if net == ring.net:
                x1, x2 = ring.outer.x1, ring.outer.x2
                drops += [ring.segments["left"], ring.segments["right"]]
            if net in cols:
                x1, x2 = min(x1, cols[net].x1), max(x2, cols[net].x2)
                drops.append(cols[net])
            strap(cell, y, x1, x2, drops)

    for row in (n, p):
        cell.arrays.append(row.row.entry([row.geometry], rings[row.kind]))

    # PORTS
    cell.port("in", "met1", cols["in"])
    cell.port("out", "met1", cols["out"])
    top = rings["p"].segments["top"]
    cell.port("vdd", "met1", Box(top.x1, top.y1, top.x1 + top.height, top.y2))
    bottom = rings["n"].segments["bottom"]
    cell.port("vss", "met1", Box(bottom.x1, bottom.y1, bottom.x1 + bottom.height, bottom.y2))
    return cell
