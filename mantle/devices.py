from dataclasses import dataclass, field

from mantle.layout import Box
from mantle.tech import GRID, RuleError, rule, snap_down, um

MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "nfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet",
}

# ROW GEOMETRY (nm)
END = rule("licon.5a") + rule("licon.1") + rule("licon.11")  # diffusion beyond the last gate
SHARED = 2 * rule("licon.11") + rule("licon.1")  # diffusion between two gates
BREAK = rule("difftap.3")  # gap between two diffusion islands
STRAP_GAP = rule("poly.8") + rule("poly.2")  # diff edge to gate strap
STRAP = rule("licon.1") + 2 * rule("licon.8")  # gate strap height
SD_METAL = 260  # met1 stripe width, wide enough for a via
PAD_M1 = (320, 290)  # met1 pad over an mcon, wide enough for a via
PAD_M2 = (320, 260)


def model_kind(model):
    if model not in MODELS:
        known = ", ".join(sorted(MODELS))
        raise RuleError(f"unknown device {model!r}: MANTLE draws {known}")
    return MODELS[model]


def check_size(w, l):
    """Widths and lengths in nm, refused below the rule and never rounded."""
    if w % GRID or l % GRID:
        raise RuleError(f"W {w} nm or L {l} nm is off the {GRID} nm grid")
    if w < rule("difftap.2"):
        raise RuleError(f"W {w / 1000:g} um is under difftap.2, the least channel width "
                        f"({rule('difftap.2') / 1000:g} um)")
    if l < rule("poly.1b"):
        raise RuleError(f"L {l / 1000:g} um is under poly.1b, the least lvt channel length "
                        f"({rule('poly.1b') / 1000:g} um), which MANTLE applies to both lvt devices")


@dataclass
class Finger:
    group: str  # device the finger belongs to, or "dummy"
    gate: str
    left: str  # net of the diffusion on the left
    right: str
    side: str = "top"  # side where the gate is contacted
    split: bool = False  # a diffusion break before this finger even where the nets meet

    @property
    def dummy(self):
        return self.group == "dummy"


@dataclass
class Diffusion:
    net: str
    box: Box  # the diffusion under this contact column
    licon_x: int  # left edge of the contact column
    metal: Box = None  # met1 stripe, absent on a dummy's outer diffusion


@dataclass
class RowGeometry:
    model: str
    w: int
    l: int
    supply: str
    fingers: list
    gates: list = field(default_factory=list)  # poly over diff, one per finger
    diffusions: list = field(default_factory=list)
    islands: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)  # (net, side) -> met1 pad of the gate strap
    extent: Box = None  # every drawn shape but implants and wells

    def metal_of(self, net):
        return [d.metal for d in self.diffusions if d.net == net and d.metal is not None]


class FingerRow:
    """One row of gates of one width and length, with diffusions shared where nets meet."""

    def __init__(self, model, w, l, fingers, supply, contacts=None):
        self.kind = model_kind(model)
        self.model = model
        self.w, self.l = w, l
        check_size(w, l)
        if not fingers:
            raise ValueError("a row needs at least one finger")
        if fingers[0].left != supply or fingers[-1].right != supply:
            raise RuleError(f"the row must end on its supply diffusion {supply!r} at both ends")
        inner = fingers[len(self._end_run(fingers)):len(fingers) - len(self._end_run(fingers[::-1]))]
        if any(finger.dummy for finger in inner):
            raise RuleError("a dummy inside the row would be left untied: dummies go at the row ends")
        for finger in fingers:
            if finger.side not in ("top", "bottom"):
                raise ValueError(f"gate side {finger.side!r} is neither top nor bottom")
            if finger.dummy and {finger.gate, finger.left, finger.right} != {supply}:
                raise RuleError("a dummy's gate and both diffusions must be on the row's supply")
        self.contacts = dict(contacts or {})
        for net, place in self.contacts.items():
            if place not in ("middle", "left", "right"):
                raise ValueError(f"gate contact of {net!r} at {place!r}: give middle, left or right")
            if not any(f.gate == net and not f.dummy for f in fingers):
                raise ValueError(f"gate contact of {net!r} is placed, but no finger has that gate")
        self.fingers = fingers
        self.supply = supply

    def draw(self, cell, x0, y0):
        w, l = self.w, self.l
        geometry = RowGeometry(self.model, w, l, self.supply, self.fingers)
        diff_top = y0 + w
        drawn = []

        def put(layer, box):
            drawn.append(box)
            return cell.box(layer, box)

        # GATES AND DIFFUSION ISLANDS
        gate_x = []
        regions = []  # (x1, x2, net, contact column x)
        left_of, right_of = [], []
        island_start = x0
        for index, finger in enumerate(self.fingers):
            if index == 0:
                gx = x0 + END
                regions.append((x0, gx, finger.left, x0 + rule("licon.5a")))
            else:
                previous = self.fingers[index - 1]
                px = gate_x[-1] + l
                if previous.right == finger.left and not finger.split:
                    gx = px + SHARED
                    regions.append((px, gx, finger.left, px + rule("licon.11")))
                else:
                    regions.append((px, px + END, previous.right, px + rule("licon.11")))
                    right_of.append(len(regions) - 1)
                    geometry.islands.append(Box(island_start, y0, px + END, diff_top))
                    island_start = px + END + BREAK
                    gx = island_start + END
                    regions.append((island_start, gx, finger.left, island_start + rule("licon.5a")))
            left_of.append(len(regions) - 1)
            if index > 0 and len(right_of) < index:
                right_of.append(len(regions) - 1)
            gate_x.append(gx)
        last = gate_x[-1] + l
        regions.append((last, last + END, self.fingers[-1].right, last + rule("licon.11")))
        right_of.append(len(regions) - 1)
        geometry.islands.append(Box(island_start, y0, last + END, diff_top))
        for island in geometry.islands:
            put("diff", island)

        # CONTACT COLUMNS
        licon_n = max(1, (w - 2 * rule("licon.5c") - rule("licon.1")) // (2 * rule("licon.1")) + 1)
        licon_span = (2 * licon_n - 1) * rule("licon.1")
        licon_y = y0 + snap_down((w - licon_span) // 2)
        li_y1 = licon_y - rule("li.5")
        li_y2 = licon_y + licon_span + rule("li.5")
        mcon_n = (li_y2 - li_y1 - rule("ct.1")) // (rule("ct.1") + rule("ct.2")) + 1
        mcon_span = mcon_n * rule("ct.1") + (mcon_n - 1) * rule("ct.2")
        mcon_y = li_y1 + snap_down((li_y2 - li_y1 - mcon_span) // 2)
        metal_y1 = min(y0, mcon_y - rule("m1.5"))
        metal_y2 = max(diff_top, mcon_y + mcon_span + rule("m1.5"))
        while (metal_y2 - metal_y1) * SD_METAL < rule("m1.6"):
            metal_y1 -= GRID
            metal_y2 += GRID

        outer = set()
        if self.fingers[0].dummy:
            outer.add(0)
        if self.fingers[-1].dummy:
            outer.add(len(regions) - 1)
        for index, (x1, x2, net, cx) in enumerate(regions):
            for k in range(licon_n):
                ly = licon_y + 2 * k * rule("licon.1")
                put("licon", Box(cx, ly, cx + rule("licon.1"), ly + rule("licon.1")))
            put("li1", Box(cx, li_y1, cx + rule("licon.1"), li_y2))
            diffusion = Diffusion(net, Box(x1, y0, x2, diff_top), cx)
            if index not in outer:
                for k in range(mcon_n):
                    my = mcon_y + k * (rule("ct.1") + rule("ct.2"))
                    put("mcon", Box(cx, my, cx + rule("ct.1"), my + rule("ct.1")))
                mx = snap_down(cx + rule("licon.1") // 2 - SD_METAL // 2)
                diffusion.metal = put("met1", Box(mx, metal_y1, mx + SD_METAL, metal_y2))
            geometry.diffusions.append(diffusion)

        # GATE STRAPS, ONE PER NET AND SIDE
        def strap_y(side):
            if side == "top":
                return diff_top + STRAP_GAP, diff_top + STRAP_GAP + STRAP
            return y0 - STRAP_GAP - STRAP, y0 - STRAP_GAP

        spans = {}
        for index, finger in enumerate(self.fingers):
            if not finger.dummy:
                a1, a2 = spans.get((finger.gate, finger.side), (gate_x[index], gate_x[index] + l))
                spans[(finger.gate, finger.side)] = (min(a1, gate_x[index]), max(a2, gate_x[index] + l))

        # a contact at a row end sits beyond the outermost met1 stripe, so that the stripes can be
        # lengthened across the strap band without meeting the gate pad
        stripes = [d.metal for d in geometry.diffusions if d.metal is not None]
        contact_x = {}
        for (net, side), (a1, a2) in spans.items():
            place = self.contacts.get(net, "middle")
            if place == "left":
                lx = min(s.x1 for s in stripes) - rule("m1.2") - PAD_M1[0] + (PAD_M1[0] - rule("licon.1")) // 2
            elif place == "right":
                lx = max(s.x2 for s in stripes) + rule("m1.2") + (PAD_M1[0] - rule("licon.1")) // 2
            else:
                lx = (a1 + a2) // 2 - rule("licon.1") // 2
            lx = snap_down(lx)
            contact_x[(net, side)] = lx
            spans[(net, side)] = (min(a1, lx - rule("licon.8a")), max(a2, lx + rule("licon.1") + rule("licon.8a")))
        for (net_a, side_a), (a1, a2) in spans.items():
            for (net_b, side_b), (b1, b2) in spans.items():
                if side_a == side_b and net_a < net_b and a1 < b2 + rule("poly.2") and b1 < a2 + rule("poly.2"):
                    raise RuleError(f"gate straps of {net_a!r} and {net_b!r} cross on the {side_a} side")
        dummy_side = self._dummy_sides(gate_x, spans)

        for index, finger in enumerate(self.fingers):
            gx = gate_x[index]
            geometry.gates.append(Box(gx, y0, gx + l, diff_top))
            side = dummy_side[index] if finger.dummy else finger.side
            sy1, sy2 = strap_y(side)
            if side == "top":
                put("poly", Box(gx, y0 - rule("poly.8"), gx + l, sy2))
            else:
                put("poly", Box(gx, sy1, gx + l, diff_top + rule("poly.8")))

        licons = {"top": [], "bottom": []}
        for (net, side), (a1, a2) in spans.items():
            sy1, sy2 = strap_y(side)
            put("poly", Box(a1, sy1, a2, sy2))
            lx = contact_x[(net, side)]
            ly = sy1 + rule("licon.8")
            contact = Box(lx, ly, lx + rule("licon.1"), ly + rule("licon.1"))
            licons[side].append(contact)
            put("licon", contact)
            put("li1", contact.grown(rule("li.5"), 0))
            put("mcon", contact)
            geometry.pads[(net, side)] = put("met1", self._pad(contact, PAD_M1))

        # DUMMY TIES: gate poly and both diffusions joined on li1
        for end in ("left", "right"):
            members = self._dummies(end)
            if not members:
                continue
            side = dummy_side[members[0]]
            sy1, sy2 = strap_y(side)
            ly = sy1 + rule("licon.8")
            for index in members:
                lx = gate_x[index] + snap_down((l - rule("licon.1")) // 2)
                contact = Box(lx, ly, lx + rule("licon.1"), ly + rule("licon.1"))
                licons[side].append(contact)
                put("licon", contact)
            ends = (regions[left_of[members[0]]], regions[right_of[members[-1]]])
            bar_x1 = min(r[3] for r in ends)
            bar_x2 = max(r[3] for r in ends) + rule("licon.1")
            put("li1", Box(bar_x1, ly, bar_x2, ly + rule("licon.1")))
            for region in ends:
                cx = region[3]
                if side == "top":
                    put("li1", Box(cx, li_y2 - rule("li.1"), cx + rule("licon.1"), ly + rule("licon.1")))
                else:
                    put("li1", Box(cx, ly, cx + rule("licon.1"), li_y1 + rule("li.1")))
            for index in members:
                for region in (regions[left_of[index]], regions[right_of[index]]):
                    if region[2] != self.supply:
                        raise RuleError("a dummy's diffusion is not on the row's supply")

        for side, contacts in licons.items():
            if contacts:
                x1 = min(c.x1 for c in contacts) - rule("licon.15")
                x2 = max(c.x2 for c in contacts) + rule("licon.15")
                y1 = contacts[0].y1 - rule("licon.15")
                put("npc", Box(x1, y1, x2, y1 + rule("licon.1") + 2 * rule("licon.15")))

        # IMPLANT, THRESHOLD ADJUST AND WELL
        diff_box = geometry.islands[0]
        for island in geometry.islands[1:]:
            diff_box = diff_box.union(island)
        implant = "nsdm" if self.kind == "nfet" else "psdm"
        cell.box(implant, diff_box.grown(rule("psd.5a")))
        lvtn = cell.box("lvtn", diff_box.grown(rule("lvtn.4b")))
        if self.kind == "pfet":
            cell.box("nwell", lvtn.grown(rule("lvtn.10")))

        extent = drawn[0]
        for box in drawn[1:]:
            extent = extent.union(box)
        geometry.extent = extent
        geometry.diff = diff_box
        geometry.gate_x = gate_x
        return geometry

    @staticmethod
    def _end_run(fingers):
        run = []
        for finger in fingers:
            if not finger.dummy:
                break
            run.append(finger)
        return run

    def _dummies(self, end):
        """Indices of the dummies at one end of the row."""
        if end == "left":
            return list(range(len(self._end_run(self.fingers))))
        count = len(self._end_run(self.fingers[::-1]))
        return list(range(len(self.fingers) - count, len(self.fingers)))

    def _dummy_sides(self, gate_x, spans):
        """Side on which each dummy is tied: away from its neighbour's gate strap, unless a strap passes there.

        Every dummy of one row end takes the same side.
        """
        sides = {}
        for end in ("left", "right"):
            members = self._dummies(end)
            if not members:
                continue
            blocked = set()
            for index in members:
                x1, x2 = gate_x[index] - rule("poly.2"), gate_x[index] + self.l + rule("poly.2")
                blocked |= {side for (_, side), (a1, a2) in spans.items() if a1 < x2 and x1 < a2}
            neighbour = members[-1] + 1 if end == "left" else members[0] - 1
            if 0 <= neighbour < len(self.fingers) and not self.fingers[neighbour].dummy:
                preferred = "bottom" if self.fingers[neighbour].side == "top" else "top"
            else:
                preferred = "top"
            free = [side for side in (preferred, "bottom" if preferred == "top" else "top") if side not in blocked]
            if not free:
                raise RuleError(f"the {end} dummies cannot be tied: gate straps pass them on both sides")
            for index in members:
                sides[index] = free[0]
        return sides

    @staticmethod
    def _pad(contact, size):
        cx = contact.x1 + rule("licon.1") // 2
        cy = contact.y1 + rule("licon.1") // 2
        return Box(snap_down(cx - size[0] // 2), snap_down(cy - size[1] // 2),
                   snap_down(cx - size[0] // 2) + size[0], snap_down(cy - size[1] // 2) + size[1])


class Mosfet:
    """One device of nf fingers, sources at both row ends, with tied dummies."""

    def __init__(self, model, w, l, nf=2, dummies=1, gate_side="top", shared=True,
                 source="s", drain="d", gate="g", supply=None):
        self.model = model
        self.kind = model_kind(model)
        self.w, self.l = um(w), um(l)
        check_size(self.w, self.l)
        if nf < 1:
            raise ValueError("a device needs at least one finger")
        supply = supply or source
        fingers = []
        for index in range(nf):
            left, right = (source, drain) if index % 2 == 0 else (drain, source)
            fingers.append(Finger("device", gate, left, right, gate_side, split=index > 0 and not shared))
        if fingers[-1].right != source:
            raise RuleError(f"{nf} shared fingers end on the drain: a row must end on its supply "
                            "diffusion, so give an even finger count")
        dummy = [Finger("dummy", supply, supply, supply) for _ in range(dummies)]
        self.row = FingerRow(model, self.w, self.l, dummy + fingers + dummy, supply)
        self.nf = nf

    def draw(self, cell, x0=0, y0=0):
        return self.row.draw(cell, x0, y0)


def chain(order, devices, supply, sides, dummies=1):
    """Fingers for a device order, each turned to share a diffusion with the one before where it can.

    devices maps a name to (gate, one diffusion net, the other); sides maps a gate net to its strap side.
    """
    fingers = [Finger("dummy", supply, supply, supply) for _ in range(dummies)]
    previous = supply
    for index, name in enumerate(order):
        gate, a, b = devices[name]
        if previous in (a, b):
            left, split = previous, False
        else:
            # a break: face the net that the next finger can share
            following = devices[order[index + 1]][1:] if index + 1 < len(order) else (supply,)
            left, split = (a, True) if b in following else (b, True)
        right = b if left == a else a
        fingers.append(Finger(name, gate, left, right, sides[gate], split=split and index > 0))
        previous = right
    if previous != supply:
        raise RuleError(f"order {''.join(order)} ends on {previous!r}, not on the supply {supply!r}")
    fingers += [Finger("dummy", supply, supply, supply) for _ in range(dummies)]
    return fingers
