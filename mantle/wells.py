from dataclasses import dataclass, field

from mantle.layout import Box
from mantle.tech import rule, snap_down

RING = rule("licon.1") + 2 * rule("licon.7")  # tap width: a licon with licon.7 on both sides
CLEARANCE = 400  # ring to the nearest shape it guards


@dataclass
class RingGeometry:
    kind: str
    net: str
    inner: Box
    outer: Box
    segments: dict = field(default_factory=dict)  # name -> Box


def _contacts(cell, box, along_x, size, space, layer, margin):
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
            cell.box(layer, Box(a, fixed, a + size, fixed + size))
        else:
            cell.box(layer, Box(fixed, a, fixed + size, a + size))


class GuardRing:
    """A closed tap ring around a box: p+ in the substrate, or n+ in an n-well."""

    def __init__(self, kind, net, width=RING):
        if kind not in ("p", "n"):
            raise ValueError(f"guard ring kind {kind!r} is neither p nor n")
        if width < 2 * rule("licon.7") + rule("licon.1"):
            raise ValueError(f"ring width {width} nm cannot hold a licon with licon.7")
        self.kind, self.net, self.width = kind, net, width

    def draw(self, cell, inner):
        t = self.width
        outer = inner.grown(t)
        geometry = RingGeometry(self.kind, self.net, inner, outer)
        geometry.segments = {
            "bottom": Box(outer.x1, outer.y1, outer.x2, inner.y1),
            "top": Box(outer.x1, inner.y2, outer.x2, outer.y2),
            "left": Box(outer.x1, inner.y1, inner.x1, inner.y2),
            "right": Box(inner.x2, inner.y1, outer.x2, inner.y2),
        }
        implant = "psdm" if self.kind == "p" else "nsdm"
        for name, segment in geometry.segments.items():
            along_x = name in ("bottom", "top")
            cell.box("tap", segment)
            cell.box(implant, segment.grown(rule("psd.5b")))
            cell.box("li1", segment)
            cell.box("met1", segment)
            margin = rule("licon.7") if along_x else rule("licon.1")
            _contacts(cell, segment, along_x, rule("licon.1"), rule("licon.2"), "licon", margin)
            margin = rule("m1.5") if along_x else rule("ct.2")
            _contacts(cell, segment, along_x, rule("ct.1"), rule("ct.2"), "mcon", margin)
        if self.kind == "n":
            cell.box("nwell", outer.grown(rule("difftap.10")))
        return geometry
