from dataclasses import dataclass, field

from mantle.layout import Box
from mantle.tech import GRID, RuleError, rule, snap_down

RING = rule("licon.1") + 2 * rule("licon.7")  # tap width: a licon with licon.7 on both sides
CLEARANCE = 400  # ring to the nearest shape it guards

# Magic reads a p-well as the taps and diffusions outside the nwell grown by 0.13 um, then closes gaps of up
# to 0.84 um in it with square grows, so the p-wells on both sides of a strip exactly nwell.1 wide read as one
# body net, and so do two wells that are diagonal neighbours closer than that along both axes.
STRIP = rule("nwell.1") + GRID
HOLE_MARGIN = rule("difftap.11")  # a tub's p+ ring to the edge of its hole in the nwell


@dataclass
class RingGeometry:
    kind: str
    net: str
    inner: Box
    outer: Box
    segments: dict = field(default_factory=dict)  # name -> Box


def _contacts(draw, box, along_x, size, space, layer, margin):
    """Contacts of one size in a line along x or along y, centred in the box; draw(layer, box) draws each."""
    pitch = size + space
    if along_x:
        length, start, fixed = box.width - 2 * margin, box.x1 + margin, box.y1 + (box.height - size) // 2
    else:
        length, start, fixed = box.height - 2 * margin, box.y1 + margin, box.x1 + (box.width - size) // 2
    count = (length - size) // pitch + 1
    if count < 1:
        return
    start += snap_down((length - (count * size + (count - 1) * space)) // 2)
    fixed = snap_down(fixed)
    for k in range(count):
        a = start + k * pitch
        if along_x:
            draw(layer, Box(a, fixed, a + size, fixed + size))
        else:
            draw(layer, Box(fixed, a, fixed + size, a + size))


def tap_strip(draw, kind, box, along_x=True, implant=True, metal=None):
    """A contacted tap from diffusion to met1, p+ or n+, its contacts in a line along x or along y.

    draw(layer, box) draws each shape. Without implant the caller draws it, and metal is a met1 box that
    replaces the tap's own.
    """
    draw("tap", box)
    if implant:
        draw("psdm" if kind == "p" else "nsdm", box.grown(rule("psd.5b")))
    draw("li1", box)
    draw("met1", metal or box)
    margin = rule("licon.7") if along_x else rule("licon.1")
    _contacts(draw, box, along_x, rule("licon.1"), rule("licon.2"), "licon", margin)
    margin = rule("m1.5") if along_x else rule("ct.2")
    _contacts(draw, box, along_x, rule("ct.1"), rule("ct.2"), "mcon", margin)
    return box


class GuardRing:
    """A closed tap ring around a box: p+ in the substrate, or n+ in an n-well."""

    def __init__(self, kind, net, width=RING, well=True):
        if kind not in ("p", "n"):
            raise ValueError(f"guard ring kind {kind!r} is neither p nor n")
        if width < 2 * rule("licon.7") + rule("licon.1"):
            raise ValueError(f"ring width {width} nm cannot hold a licon with licon.7")
        self.kind, self.net, self.width = kind, net, width
        self.well = well  # an n ring fills its box with nwell, unless the caller draws the well

    def draw(self, cell, inner, taps=()):
        """The ring around inner, joined on met1 to each tap column (a met1 box across inner) of what it holds."""
        t = self.width
        outer = inner.grown(t)
        geometry = RingGeometry(self.kind, self.net, inner, outer)
        geometry.segments = {
            "bottom": Box(outer.x1, outer.y1, outer.x2, inner.y1),
            "top": Box(outer.x1, inner.y2, outer.x2, outer.y2),
            "left": Box(outer.x1, inner.y1, inner.x1, inner.y2),
            "right": Box(inner.x2, inner.y1, outer.x2, inner.y2),
        }
        for name, segment in geometry.segments.items():
            tap_strip(cell.box, self.kind, segment, along_x=name in ("bottom", "top"))
        for column in taps:
            if column.x1 < inner.x1 or column.x2 > inner.x2 or column.y1 < inner.y1 or column.y2 > inner.y2:
                raise RuleError(f"tap column {column} is not inside the ring's box {inner}")
            cell.box("met1", Box(column.x1, outer.y1, column.x2, outer.y2))
        if self.kind == "n" and self.well:
            cell.box("nwell", outer.grown(rule("difftap.10")))
        return geometry


@dataclass
class TubGeometry:
    supply: str
    dnwell: Box
    nwell: Box  # outer edge of the nwell ring
    holes: dict  # body net -> the isolated p-well, a hole in the nwell
    rings: dict  # body net -> its p+ ring
    tap: RingGeometry  # n+ ring on the nwell


class DeepNwellTub:
    """Isolated p-wells in one dnwell, each around a p+ guard ring that is its body contact.

    The callers draw the p+ rings with what they hold. The nwell encloses the dnwell edge by `enclosure`
    and reaches `overlap` inside it, strips of it at least `strip` wide part neighbouring wells, and an n+
    ring on it takes the supply.
    """

    def __init__(self, supply="vdd", enclosure=rule("nwell.5"), overlap=rule("nwell.6"), strip=STRIP):
        for name, value, rule_name in (("enclosure", enclosure, "nwell.5"), ("overlap", overlap, "nwell.6"),
                                       ("strip", strip, "nwell.1")):
            if value % GRID:
                raise RuleError(f"tub {name} of {value} nm is off the {GRID} nm grid")
            if value < rule(rule_name):
                raise RuleError(f"tub {name} of {value} nm is under {rule_name} ({rule(rule_name)} nm)")
        if strip < STRIP:
            raise RuleError(f"a strip of {strip} nm meets nwell.1, but Magic closes the p-wells across it into "
                            f"one body net: give {STRIP} nm or more")
        band = enclosure + overlap
        if band < RING + 2 * rule("difftap.10"):
            raise RuleError(f"the nwell ring of {band} nm cannot hold an n+ tap with difftap.10 on both sides")
        self.supply, self.enclosure, self.overlap, self.strip = supply, enclosure, overlap, strip

    def draw(self, cell, rings):
        if not rings:
            raise ValueError("a tub needs at least one p+ ring to isolate")
        for ring in rings:
            if ring.kind != "p":
                raise RuleError(f"the ring on {ring.net!r} is n+: a tub's body contact is a p+ ring")
        nets = [ring.net for ring in rings]
        for net in nets:
            if net == self.supply:
                raise ValueError(f"tub body {net!r} is the supply of the nwell: a tub's body needs a net of its own")
            if nets.count(net) > 1:
                raise ValueError(f"tub body {net!r} is named twice: each tub needs a body net of its own")
        holes = {ring.net: ring.outer.grown(HOLE_MARGIN) for ring in rings}
        for a, first in holes.items():
            for b, second in holes.items():
                gap = _distance(first, second)
                if a < b and gap < self.strip:
                    raise RuleError(f"tubs {a!r} and {b!r} are {gap:g} nm apart: the nwell strip between them "
                                    f"needs {self.strip} nm")

        # DEEP N-WELL AND THE NWELL RING WITH ITS STRIPS
        inside = _union(holes.values())
        dnwell = cell.box("dnwell", inside.grown(self.overlap))
        if min(dnwell.width, dnwell.height) < rule("dnwell.2"):
            raise RuleError(f"dnwell {dnwell} is under dnwell.2 ({rule('dnwell.2')} nm)")
        outer = dnwell.grown(self.enclosure)
        cell.region("nwell", [outer], holes.values())

        # N+ TAP ALONG THE MIDDLE OF THE NWELL RING
        margin = snap_down((self.enclosure + self.overlap - RING) // 2)
        tap = GuardRing("n", self.supply, well=False).draw(cell, inside.grown(margin))
        return TubGeometry(self.supply, dnwell, outer, holes, {ring.net: ring for ring in rings}, tap)


def _union(boxes):
    boxes = list(boxes)
    found = boxes[0]
    for box in boxes[1:]:
        found = found.union(box)
    return found


def _distance(a, b):
    """Gap between two boxes along the axis where it is widest, as a square grow closes it."""
    dx = max(0, b.x1 - a.x2, a.x1 - b.x2)
    dy = max(0, b.y1 - a.y2, a.y1 - b.y2)
    return max(dx, dy)
