from mantle.devices import Mosfet
from mantle.layout import Box, Cell
from mantle.wells import CLEARANCE, GuardRing
from mantle.wiring import strap


def one_device(name, model, supply, ring, w=1.0, l=0.5, nf=4):
    """A primitive's test cell: one device with a dummy at each end, in its guard ring."""
    cell = Cell(name)
    device = Mosfet(model, w=w, l=l, nf=nf, dummies=1, gate_side="top", source=supply, drain="d", gate="g")
    row = device.draw(cell)
    guard = GuardRing(ring, supply).draw(cell, row.extent.grown(CLEARANCE))

    # DRAIN AND SOURCE STRAPS
    low = row.diff.y1 + row.diff.height // 4
    high = row.diff.y1 + 3 * row.diff.height // 4
    drain = strap(cell, low, row.diff.x1, row.diff.x2, row.metal_of("d"))
    outer = guard.outer
    strap(cell, high, outer.x1, outer.x2,
          row.metal_of(supply) + [guard.segments["left"], guard.segments["right"]])

    # PORTS
    cell.port("d", "met2", drain)
    cell.port("g", "met1", row.pads[("g", "top")])
    bottom = guard.segments["bottom"]
    cell.port(supply, "met1", Box(bottom.x1, bottom.y1, bottom.x1 + bottom.height, bottom.y2))
    return cell
