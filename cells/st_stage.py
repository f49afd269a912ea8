from mantle.devices import FingerRow
from mantle.layout import Box, Cell
from mantle.sizes import load
from mantle.stage import MODEL, SUPPLY, finger_width, fingers
from mantle.wells import CLEARANCE, GuardRing
from mantle.wiring import column, strap

NAME = "st_stage"
VARIANTS = ("st",)

RING_GAP = 400  # p ring to the n ring's well
COLUMN_GAP = 500  # guard ring to the first column
COLUMN_PITCH = 700


def row(sizes, kind, sides):
    return FingerRow(MODEL[kind], finger_width(sizes, kind), sizes.l, fingers(kind, sides), SUPPLY[kind])


def levels(diff, count, pitch=400, margin=160):
    """Centres of count met2 straps across a diffusion, spread evenly and kept clear of its edges."""
    span = diff.height - 2 * margin
    if count > 1 and span // (count - 1) < pitch:
        raise ValueError(f"{count} straps do not fit across a {diff.height} nm diffusion")
    step = span // (count - 1) if count > 1 else 0
    return [diff.y1 + margin + k * step - (k * step) % 5 for k in range(count)]


def build(variant="st"):
    sizes = load(variant)
    cell = Cell(NAME)
    nrow = row(sizes, "n", {"in": "top", "out": "bottom"})
    prow = row(sizes, "p", {"in": "bottom", "out": "top"})

    # N ROW IN A P+ RING
    n = nrow.draw(cell, 0, 0)
    pring = GuardRing("p", "vss").draw(cell, n.extent.grown(CLEARANCE))

    # P ROW IN AN N+ RING, ABOVE
    probe = prow.draw(Cell("probe"), 0, 0)
    well_below = CLEARANCE + GuardRing("n", "vdd").width + 180 - probe.extent.y1
    y0 = pring.outer.y2 + RING_GAP + well_below
    y0 -= y0 % 5
    p = prow.draw(cell, 0, y0)
    nring = GuardRing("n", "vdd").draw(cell, p.extent.grown(CLEARANCE))

    # COLUMNS OUTSIDE BOTH RINGS
    left = min(pring.outer.x1, nring.outer.x1 - 180) - COLUMN_GAP
    right = max(pring.outer.x2, nring.outer.x2 + 180) + COLUMN_GAP
    x_in, x_vdd = left - 130, left - 130 - COLUMN_PITCH
    x_out, x_vss = right + 130, right + 130 + COLUMN_PITCH

    n_levels = dict(zip(("vss", "x", "out", "vdd"), levels(n.diff, 4, pitch=2000)))
    p_levels = dict(zip(("vdd", "y", "out", "vss"), levels(p.diff, 4)))
    pads = {
        "n_in": n.pads[("in", "top")], "n_out": n.pads[("out", "bottom")],
        "p_in": p.pads[("in", "bottom")], "p_out": p.pads[("out", "top")],
    }
    reach = 200  # column beyond its last via
    cols = {
        "in": column(cell, x_in, pads["n_in"].cy - reach, pads["p_in"].cy + reach),
        "out": column(cell, x_out, pads["n_out"].cy - reach, pads["p_out"].cy + reach),
        "vdd": column(cell, x_vdd, n_levels["vdd"] - reach, p_levels["vdd"] + reach),
        "vss": column(cell, x_vss, n_levels["vss"] - reach, p_levels["vss"] + reach),
    }

    # GATES TO THE COLUMNS
    strap(cell, pads["n_in"].cy, cols["in"].x1, pads["n_in"].x2, [pads["n_in"], cols["in"]])
    strap(cell, pads["p_in"].cy, cols["in"].x1, pads["p_in"].x2, [pads["p_in"], cols["in"]])
    strap(cell, pads["n_out"].cy, pads["n_out"].x1, cols["out"].x2, [pads["n_out"], cols["out"]])
    strap(cell, pads["p_out"].cy, pads["p_out"].x1, cols["out"].x2, [pads["p_out"], cols["out"]])

    # N ROW DIFFUSIONS
    ring = [pring.segments["left"], pring.segments["right"]]
    strap(cell, n_levels["vss"], pring.outer.x1, cols["vss"].x2, n.metal_of("vss") + ring + [cols["vss"]])
    strap(cell, n_levels["x"], n.diff.x1, n.diff.x2, n.metal_of("x"))
    strap(cell, n_levels["out"], n.diff.x1, cols["out"].x2, n.metal_of("out") + [cols["out"]])
    strap(cell, n_levels["vdd"], cols["vdd"].x1, n.diff.x2, n.metal_of("vdd") + [cols["vdd"]])

    # P ROW DIFFUSIONS
    ring = [nring.segments["left"], nring.segments["right"]]
    strap(cell, p_levels["vdd"], cols["vdd"].x1, nring.outer.x2, p.metal_of("vdd") + ring + [cols["vdd"]])
    strap(cell, p_levels["y"], p.diff.x1, p.diff.x2, p.metal_of("y"))
    strap(cell, p_levels["out"], p.diff.x1, cols["out"].x2, p.metal_of("out") + [cols["out"]])
    strap(cell, p_levels["vss"], p.diff.x1, cols["vss"].x2, p.metal_of("vss") + [cols["vss"]])

    # PORTS
    cell.port("in", "met1", cols["in"])
    cell.port("out", "met1", cols["out"])
    top = nring.segments["top"]
    cell.port("vdd", "met1", Box(top.x1, top.y1, top.x1 + top.height, top.y2))
    bottom = pring.segments["bottom"]
    cell.port("vss", "met1", Box(bottom.x1, bottom.y1, bottom.x1 + bottom.height, bottom.y2))
    return cell
