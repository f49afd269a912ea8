from mantle.layout import Box, Cell
from mantle.tech import rule, snap_down
from mantle.wells import CLEARANCE, RING, DeepNwellTub, GuardRing, tap_strip
from mantle.wiring import COLUMN, COLUMN_PITCH, OVERHANG, StrappedRow, column, strap
from ulvro.sizes import load
from ulvro.tile import TILE, array

NAME = TILE
VARIANTS = ("stb",)

ROW_NETS = {"n": ("vss", "xnext", "onext", "x", "vdd"), "p": ("vdd", "ynext", "onext", "y", "vss")}  # bottom up
BELOW = {"n": 2, "p": 5}  # the P straps leave the row on the side away from its gate strap
LEFT, RIGHT = ("x", "y"), ("xnext", "ynext")  # nets that leave the tile on one side, on met2


def row(devices, l, kind, x0, y0):
    return StrappedRow(array(devices, l, kind, contacts={"o": "left"}), ROW_NETS[kind], BELOW[kind], x0, y0)


def warnings(variant):
    return load(variant).warnings()


def build(variant="stb", name=NAME):
    return draw(load(variant), name)


def draw(sizes, name=NAME):
    if sizes.overrides:
        stages = ", ".join(str(number) for number in sorted(sizes.overrides))
        raise ValueError(f"{sizes.origin}: stage {stages} has sizes of its own, which the bulk-driven tiles do "
                         "not draw yet (stage k sits in tiles k-1 and k)")
    devices = sizes.devices
    cell = Cell(name)

    # N ROW IN A TUB ON O
    n = row(devices, sizes.l, "n", 0, 0)
    n.draw(cell)
    body = GuardRing("p", "o").draw(cell, n.extent.grown(CLEARANCE), n.geometry.taps)
    tub = DeepNwellTub("vdd").draw(cell, [body])

    # P ROW BELOW IN AN N-WELL ON O, NWELL.7 FROM THE DNWELL
    probe = row(devices, sizes.l, "p", 0, 0).extent
    top = tub.dnwell.y1 - rule("nwell.7") - rule("difftap.10") - RING - CLEARANCE
    p = row(devices, sizes.l, "p", snap_down(n.extent.cx - probe.cx), top - probe.y2)
    p.draw(cell)
    well = GuardRing("n", "o").draw(cell, p.extent.grown(CLEARANCE), p.geometry.taps)
    rings = {"n": body, "p": well}

    # COLUMNS BESIDE EVERY RING
    left = min(tub.tap.outer.x1, well.outer.x1) - rule("m1.2") - COLUMN // 2
    right = max(tub.tap.outer.x2, well.outer.x2) + rule("m1.2") + COLUMN // 2
    x = {"o": left, "vdd": left - COLUMN_PITCH, "vss": right, "onext": right + COLUMN_PITCH}
    gap = (well.outer.y2 + rule("difftap.10"), tub.nwell.y1)
    substrate = Box(left + COLUMN // 2 + rule("m1.2"), snap_down((sum(gap) - RING) // 2), right + COLUMN // 2,
                    snap_down((sum(gap) - RING) // 2) + RING)
    stops = {
        "o": (n.geometry.pads[("o", "top")].cy, p.geometry.pads[("o", "top")].cy),
        "vdd": (n.levels["vdd"], p.levels["vdd"]),
        "vss": (n.levels["vss"], p.levels["vss"], substrate.cy),
        "onext": (n.levels["onext"], p.levels["onext"]),
    }
    cols = {net: column(cell, x[net], min(ys) - OVERHANG, max(ys) + OVERHANG) for net, ys in stops.items()}

    # SUBSTRATE TAP ON VSS BETWEEN THE WELLS
    tap_strip(cell.box, "p", substrate)

    # GATES, TUB AND N-WELL TO THE O COLUMN
    for kind, strapped in (("n", n), ("p", p)):
        pad = strapped.geometry.pads[("o", "top")]
        strap(cell, pad.cy, cols["o"].x1, pad.x2, [pad, rings[kind].segments["left"], cols["o"]])

    # DIFFUSIONS: EACH STRAP TO ITS COLUMN OR THE TILE'S SIDE, VDD ALSO TO THE TUB'S TAP
    edge = (cols["vdd"].x1, cols["onext"].x2)
    ends = {}
    for strapped in (n, p):
        diff = strapped.geometry.diff
        for net, y in strapped.levels.items():
            x1, x2, drops = diff.x1, diff.x2, list(strapped.drops[net])
            if strapped is n and net == tub.supply:
                x1, x2 = tub.tap.outer.x1, tub.tap.outer.x2
                drops += [tub.tap.segments["left"], tub.tap.segments["right"]]
            if net in cols:
                x1, x2 = min(x1, cols[net].x1), max(x2, cols[net].x2)
                drops.append(cols[net])
            if net in LEFT:
                x1 = edge[0]
            if net in RIGHT:
                x2 = edge[1]
            ends[net] = strap(cell, y, x1, x2, drops)

    for kind, strapped in (("n", n), ("p", p)):
        cell.arrays.append(strapped.row.entry([strapped.geometry], rings[kind]))

    # PORTS
    for net, col in cols.items():
        cell.port(net, "met1", Box(col.x1, col.y1, col.x2, col.y1 + col.width))
    for net in LEFT:
        found = ends[net]
        cell.port(net, "met2", Box(found.x1, found.y1, found.x1 + found.height, found.y2))
    for net in RIGHT:
        found = ends[net]
        cell.port(net, "met2", Box(found.x2 - found.height, found.y1, found.x2, found.y2))
    return cell
