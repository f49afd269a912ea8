from dataclasses import dataclass

from mantle.devices import Mosfet, RowGeometry
from mantle.layout import Box, Cell
from mantle.wells import CLEARANCE, GuardRing, RingGeometry
from mantle.wiring import StrappedRow, strap


@dataclass
class Placed:
    row: RowGeometry
    ring: RingGeometry
    drain: Box  # met2 strap
    source: Box  # met2 strap
    gate: Box  # met1 pad


def place_device(cell, device: Mosfet, ring: str, body: str, x0: int = 0, y0: int = 0) -> Placed:
    """One device in its own guard ring on the body net, with the ring's lower left corner at (x0, y0).

    The drain and the source get a met2 strap each, across the diffusion where both fit and otherwise on
    the side away from the gate pad. A source on the body net is strapped to the ring too.
    """
    source, drain = device.source, device.drain
    if device.supply != source:
        raise ValueError(f"dummies on {device.supply!r} would float: place_device straps only the source "
                         f"{source!r} and the drain, so tie the dummies to the source")
    nets = (drain, source)
    below = len(nets) if device.gate_side == "top" else 0
    guard = GuardRing(ring, body)

    # OUTLINE AT THE ORIGIN, THEN THE ROW WHERE THE RING STARTS AT (x0, y0)
    outer = StrappedRow(device, nets, below).extent.grown(CLEARANCE + guard.width)
    row = StrappedRow(device, nets, below, x0 - outer.x1, y0 - outer.y1)
    row.draw(cell)
    ring_geometry = guard.draw(cell, row.extent.grown(CLEARANCE), row.geometry.taps)

    # DRAIN AND SOURCE STRAPS
    diff = row.geometry.diff
    drain_strap = strap(cell, row.levels[drain], diff.x1, diff.x2, row.drops[drain])
    if source == body:
        sides = [ring_geometry.segments["left"], ring_geometry.segments["right"]]
        outer = ring_geometry.outer
        source_strap = strap(cell, row.levels[source], outer.x1, outer.x2, row.drops[source] + sides)
    else:
        source_strap = strap(cell, row.levels[source], diff.x1, diff.x2, row.drops[source])
    return Placed(row.geometry, ring_geometry, drain_strap, source_strap,
                  row.geometry.pads[(device.gate, device.gate_side)])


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
