from dataclasses import dataclass

from mantle.devices import Mosfet, RowGeometry
from mantle.layout import Box, Cell
from mantle.wells import CLEARANCE, GuardRing, RingGeometry
from mantle.wiring import levels, reach, strap


@dataclass
class Placed:
    row: RowGeometry
    ring: RingGeometry
    drain: Box  # met2 strap
    source: Box  # met2 strap
    gate: Box  # met1 pad


def stripes_of(device, x0, y0, nets):
    """The row planned at (x0, y0), its strap levels and each net's stripes lengthened to its strap."""
    row = device.plan(x0, y0)
    at = levels(row, nets, below=len(nets))  # the gate pad is on top, so straps that leave the diffusion go under
    return row, at, {net: reach(row, net, y) for net, y in at.items()}


def place_device(cell, device: Mosfet, ring: str, body: str, x0: int = 0, y0: int = 0) -> Placed:
    """One device in its own guard ring on the body net, with the ring's lower left corner at (x0, y0).

    The drain and the source get a met2 strap each. A source on the body net is strapped to the ring too.
    """
    source, drain = device.source, device.drain
    nets = (drain, source)

    # OUTLINE AT THE ORIGIN, THEN THE ROW WHERE THE RING STARTS AT (x0, y0)
    row, _, drops = stripes_of(device, 0, 0, nets)
    inner = row.extent
    for stripe in drops[drain] + drops[source]:
        inner = inner.union(stripe)
    outer = inner.grown(CLEARANCE + GuardRing(ring, body).width)
    row, at, drops = stripes_of(device, x0 - outer.x1, y0 - outer.y1, nets)
    for layer, box in row.shapes:
        cell.box(layer, box)
    inner = inner.moved(x0 - outer.x1, y0 - outer.y1)
    for stripe in drops[drain] + drops[source]:
        cell.box("met1", stripe)
    guard = GuardRing(ring, body).draw(cell, inner.grown(CLEARANCE))

    # DRAIN AND SOURCE STRAPS
    drain_strap = strap(cell, at[drain], row.diff.x1, row.diff.x2, drops[drain])
    if source == body:
        sides = [guard.segments["left"], guard.segments["right"]]
        source_strap = strap(cell, at[source], guard.outer.x1, guard.outer.x2, drops[source] + sides)
    else:
        source_strap = strap(cell, at[source], row.diff.x1, row.diff.x2, drops[source])
    return Placed(row, guard, drain_strap, source_strap, row.pads[(device.gate, device.gate_side)])


def one_device(name, model, supply, ring, w=1.0, l=0.5, nf=4):
    """A primitive's test cell: one device with a dummy at each end, in its guard ring."""
    cell = Cell(name)
    device = Mosfet(model, w=w, l=l, nf=nf, dummies=1, gate_side="top", source=supply, drain="d", gate="g")
    placed = place_device(cell, device, ring, supply)

    # PORTS
    cell.port("d", "met2", placed.drain)
    cell.port("g", "met1", placed.gate)
    bottom = placed.ring.segments["bottom"]
    cell.port(supply, "met1", Box(bottom.x1, bottom.y1, bottom.x1 + bottom.height, bottom.y2))
    return cell
