from mantle.layout import Box
from mantle.tech import rule, snap_down

STRAP = 2 * rule("m2.4") + rule("via.1a")  # met2 strap height over a via
VIA_PITCH = rule("via.1a") + rule("via.2")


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


def column(cell, x, y1, y2, width=2 * rule("via.4a") + rule("via.1a")):
    """A vertical met1 bar for joining straps outside the guard rings."""
    x1 = snap_down(x - width // 2)
    return cell.box("met1", Box(x1, y1, x1 + width, y2))
