from mantle.devices import FingerRow
from mantle.layout import Box, Cell
from mantle.tech import rule, snap_down
from mantle.wells import CLEARANCE, GuardRing
from mantle.wiring import STRAP, column, strap
from ulvro.sizes import load
from ulvro.stage import CONTACTS, MODEL, SIDES, STAGE, SUPPLY, finger_width, fingers, stage_cells

NAME = STAGE
VARIANTS = ("st",)

RING_GAP = 400  # p ring to the n ring's well
COLUMN_GAP = 500  # guard ring to the first column
COLUMN_PITCH = 700
STRAP_PITCH = STRAP + rule("m2.2")
STRAP_MARGIN = 160  # strap centre to the diffusion edge, which keeps via.5a on the stripe
ROW_NETS = {"n": ("vss", "x", "out", "vdd"), "p": ("vdd", "y", "out", "vss")}  # strap order, bottom up


def names(variant):
    return list(stage_cells(load(variant)))


def levels(geometry, nets):
    """Strap centre of each net: across the diffusion where all straps fit, else beyond the gate pads.

    Beyond the pads, the first half of the nets goes below the row and the rest above it.
    """
    diff = geometry.diff
    span = diff.height - 2 * STRAP_MARGIN
    if span >= (len(nets) - 1) * STRAP_PITCH:
        step = span // (len(nets) - 1)
        return {net: snap_down(diff.y1 + STRAP_MARGIN + k * step) for k, net in enumerate(nets)}
    pads = {side: pad for (_, side), pad in geometry.pads.items()}
    half = len(nets) // 2
    found = {}
    for k, net in enumerate(reversed(nets[:half])):
        found[net] = snap_down(pads["bottom"].cy - (k + 1) * STRAP_PITCH)
    for k, net in enumerate(nets[half:]):
        found[net] = snap_down(pads["top"].cy + (k + 1) * STRAP_PITCH)
    return found


def reach(cell, geometry, net, y):
    """The net's met1 stripes, lengthened where needed to hold a via under a strap centred on y."""
    strap_y1 = snap_down(y - STRAP // 2)
    low = strap_y1 + rule("m2.4") - rule("via.5a")
    high = strap_y1 + rule("m2.4") + rule("via.1a") + rule("via.5a")
    stripes = []
    for stripe in geometry.metal_of(net):
        grown = Box(stripe.x1, min(stripe.y1, low), stripe.x2, max(stripe.y2, high))
        if grown.y1 < stripe.y1:
            cell.box("met1", Box(stripe.x1, grown.y1, stripe.x2, stripe.y1 + rule("m1.1")))
        if grown.y2 > stripe.y2:
            cell.box("met1", Box(stripe.x1, stripe.y2 - rule("m1.1"), stripe.x2, grown.y2))
        stripes.append(grown)
    return stripes


def draw_row(cell, devices, l, kind, y0):
    """One network's row at y0, with its stripes reaching their straps; returns geometry, levels, drops, extent."""
    row = FingerRow(MODEL[kind], finger_width(devices, kind), l, fingers(devices, kind), SUPPLY[kind],
                    contacts=CONTACTS)
    geometry = row.draw(cell, 0, y0)
    at = levels(geometry, ROW_NETS[kind])
    drops = {net: reach(cell, geometry, net, y) for net, y in at.items()}
    extent = geometry.extent
    for stripes in drops.values():
        for stripe in stripes:
            extent = extent.union(stripe)
    return geometry, at, drops, extent


def build(variant="st", name=NAME):
    return draw(load(variant), name)


def draw(sizes, name=NAME):
    cells = stage_cells(sizes)
    if name not in cells:
        raise ValueError(f"{name} is not a stage cell of {sizes.origin} (cells: {', '.join(cells)})")
    devices = cells[name]
    cell = Cell(name)

    # N ROW IN A P+ RING
    n, n_levels, n_drops, n_extent = draw_row(cell, devices, sizes.l, "n", 0)
    pring = GuardRing("p", "vss").draw(cell, n_extent.grown(CLEARANCE))

    # P ROW IN AN N+ RING, ABOVE
    probe = draw_row(Cell("probe"), devices, sizes.l, "p", 0)[3]
    well_below = CLEARANCE + GuardRing("n", "vdd").width + rule("difftap.10") - probe.y1
    y0 = snap_down(pring.outer.y2 + RING_GAP + well_below)
    p, p_levels, p_drops, p_extent = draw_row(cell, devices, sizes.l, "p", y0)
    nring = GuardRing("n", "vdd").draw(cell, p_extent.grown(CLEARANCE))

    # COLUMNS OUTSIDE BOTH RINGS
    well = rule("difftap.10")
    left = min(pring.outer.x1, nring.outer.x1 - well) - COLUMN_GAP
    right = max(pring.outer.x2, nring.outer.x2 + well) + COLUMN_GAP
    x_in, x_vdd = left - 130, left - 130 - COLUMN_PITCH
    x_out, x_vss = right + 130, right + 130 + COLUMN_PITCH
    pads = {
        "n_in": n.pads[("in", SIDES["n"]["in"])], "n_out": n.pads[("out", SIDES["n"]["out"])],
        "p_in": p.pads[("in", SIDES["p"]["in"])], "p_out": p.pads[("out", SIDES["p"]["out"])],
    }
    overhang = 200  # column beyond its last via
    stops = {
        "in": (pads["n_in"].cy, pads["p_in"].cy),
        "out": (pads["n_out"].cy, pads["p_out"].cy, n_levels["out"], p_levels["out"]),
        "vdd": (n_levels["vdd"], p_levels["vdd"]),
        "vss": (n_levels["vss"], p_levels["vss"]),
    }
    x = {"in": x_in, "out": x_out, "vdd": x_vdd, "vss": x_vss}
    cols = {net: column(cell, x[net], min(ys) - overhang, max(ys) + overhang) for net, ys in stops.items()}

    # GATES TO THE COLUMNS
    strap(cell, pads["n_in"].cy, cols["in"].x1, pads["n_in"].x2, [pads["n_in"], cols["in"]])
    strap(cell, pads["p_in"].cy, cols["in"].x1, pads["p_in"].x2, [pads["p_in"], cols["in"]])
    strap(cell, pads["n_out"].cy, pads["n_out"].x1, cols["out"].x2, [pads["n_out"], cols["out"]])
    strap(cell, pads["p_out"].cy, pads["p_out"].x1, cols["out"].x2, [pads["p_out"], cols["out"]])

    # N ROW DIFFUSIONS
    ring = [pring.segments["left"], pring.segments["right"]]
    strap(cell, n_levels["vss"], pring.outer.x1, cols["vss"].x2, n_drops["vss"] + ring + [cols["vss"]])
    strap(cell, n_levels["x"], n.diff.x1, n.diff.x2, n_drops["x"])
    strap(cell, n_levels["out"], n.diff.x1, cols["out"].x2, n_drops["out"] + [cols["out"]])
    strap(cell, n_levels["vdd"], cols["vdd"].x1, n.diff.x2, n_drops["vdd"] + [cols["vdd"]])

    # P ROW DIFFUSIONS
    ring = [nring.segments["left"], nring.segments["right"]]
    strap(cell, p_levels["vdd"], cols["vdd"].x1, nring.outer.x2, p_drops["vdd"] + ring + [cols["vdd"]])
    strap(cell, p_levels["y"], p.diff.x1, p.diff.x2, p_drops["y"])
    strap(cell, p_levels["out"], p.diff.x1, cols["out"].x2, p_drops["out"] + [cols["out"]])
    strap(cell, p_levels["vss"], p.diff.x1, cols["vss"].x2, p_drops["vss"] + [cols["vss"]])

    # PORTS
    cell.port("in", "met1", cols["in"])
    cell.port("out", "met1", cols["out"])
    top = nring.segments["top"]
    cell.port("vdd", "met1", Box(top.x1, top.y1, top.x1 + top.height, top.y2))
    bottom = pring.segments["bottom"]
    cell.port("vss", "met1", Box(bottom.x1, bottom.y1, bottom.x1 + bottom.height, bottom.y2))
    return cell
