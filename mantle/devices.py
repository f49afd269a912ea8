import math
from dataclasses import dataclass, field

from mantle.latchup import choose_taps
from mantle.layout import Box
from mantle.tech import GRID, RuleError, rule, snap_down, um
from mantle.wells import RING, tap_strip

MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "nfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet",
}

# ROW GEOMETRY (nm)
SIDE = 2 * rule("licon.11") + rule("licon.1")  # diffusion from a gate to the next gate or to its island's end
EDGE = SIDE - rule("licon.11") - rule("licon.1")  # island end to its contact column, above licon.5a
BREAK = rule("difftap.3")  # gap between two diffusion islands
STRAP_GAP = rule("poly.8") + rule("poly.2")  # diff edge to gate strap
STRAP = rule("licon.1") + 2 * rule("licon.8")  # gate strap height
SD_METAL = rule("via.1a") + 2 * rule("via.4a")  # met1 stripe width, enough for a via
PAD_M1 = (rule("via.1a") + 2 * rule("via.5a"), rule("ct.1") + 2 * rule("m1.5"))  # met1 over a gate mcon
SURFACE = {"nsdm", "psdm", "lvtn", "nwell"}  # layers left out of a row's extent
TAP = RING  # tap column width


def model_kind(model):
    if model not in MODELS:
        known = ", ".join(sorted(MODELS))
        raise RuleError(f"unknown device {model!r}: MANTLE draws {known}")
    return MODELS[model]


def length(name, value):
    """A length in um, checked and returned in nm."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number of um, not {value!r} ({type(value).__name__})")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number of um, not {value}")
    try:
        return um(value)
    except RuleError as error:
        raise RuleError(f"{name}: {error}") from None


def count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be a whole number, not {value!r} ({type(value).__name__})")
    if value < least:
        raise ValueError(f"{name} is {value}: give {least} or more")
    return value


def check_size(w, l):
    """Width and length in nm, refused below the rule and never rounded."""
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
    width: int = None  # channel width in nm, None for the row's W

    @property
    def dummy(self):
        return self.group == "dummy"


@dataclass
class Diffusion:
    net: str
    box: Box  # the diffusion of this contact column, from gate edge to gate edge or island end
    contact_x: int  # left edge of the contact column
    outer: bool = False  # a dummy's outer diffusion, tied on li1 alone
    metal: Box = None  # met1 stripe
    island: int = 0  # index into the row's islands


@dataclass
class RowGeometry:
    model: str
    w: int
    l: int
    supply: str
    fingers: list
    shapes: list = field(default_factory=list)  # (layer, Box) in drawing order
    gates: list = field(default_factory=list)  # poly over diff, one per finger
    diffusions: list = field(default_factory=list)
    beside: list = field(default_factory=list)  # (left, right) diffusion index of each finger
    islands: list = field(default_factory=list)
    diff: Box = None  # every island
    column: tuple = None  # (y1, y2) of the li1 over a contact column of a W wide island
    columns: list = field(default_factory=list)  # (y1, y2) of the li1 over each island's contact columns
    spans: dict = field(default_factory=dict)  # (net, side) -> x1, x2 of the gate strap
    contact_x: dict = field(default_factory=dict)  # (net, side) -> left edge of the strap's licon
    dummy_side: dict = field(default_factory=dict)  # finger index -> side where a dummy is tied
    licons: dict = field(default_factory=lambda: {"top": [], "bottom": []})  # gate licons by side
    pads: dict = field(default_factory=dict)  # (net, side) -> met1 pad of the gate strap
    extent: Box = None  # every shape but implants, lvtn and well
    taps: list = field(default_factory=list)  # met1 of each tap column, from the extent's bottom to its top

    def add(self, layer, box):
        self.shapes.append((layer, box))
        return box

    def metal_of(self, net):
        return [d.metal for d in self.diffusions if d.net == net and d.metal is not None]

    def band(self, side):
        """The gate strap band of one side, whether or not a strap is drawn there."""
        if side == "top":
            return Box(self.diff.x1, self.diff.y2 + STRAP_GAP, self.diff.x2, self.diff.y2 + STRAP_GAP + STRAP)
        return Box(self.diff.x1, self.diff.y1 - STRAP_GAP - STRAP, self.diff.x2, self.diff.y1 - STRAP_GAP)


class FingerRow:
    """One row of gates of one length, with diffusions shared where nets meet.

    W and L are in um. W is the widest finger, and a finger may be narrower (Finger.width, in nm). Every
    island is centred on the row's centre line, and fingers of different widths never share a diffusion.
    Positions and the geometry that a row returns are in database units (nm).
    """

    def __init__(self, model: str, w: float, l: float, fingers: list, supply: str, contacts: dict = None,
                 ring_sides=("bottom", "top")):
        self.kind = model_kind(model)
        self.model = model
        self.w, self.l = length("W", w), length("L", l)
        check_size(self.w, self.l)
        if not fingers:
            raise ValueError("a row needs at least one finger")
        if all(finger.dummy for finger in fingers):
            raise ValueError("a row needs at least one finger that is not a dummy")
        left, right = len(self._end_run(fingers)), len(self._end_run(fingers[::-1]))
        if any(finger.dummy for finger in fingers[left:len(fingers) - right]):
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
        self.widths = [self._width(finger) for finger in fingers]
        if max(self.widths) != self.w:
            raise ValueError(f"no finger is W ({self.w / 1000:g} um) wide: give the widest finger as W")
        if not set(ring_sides) <= {"bottom", "top"}:
            raise ValueError(f"ring sides {ring_sides!r}: give bottom, top or both")
        self.ring_sides = tuple(ring_sides)
        self.taps = choose_taps(self.kind, fingers, self.widths, self.ring_sides, lambda taps: self._plan(0, 0, taps))

    def _width(self, finger):
        """A finger's width in nm, refused where its island could not be centred on the row's centre line."""
        width = finger.width
        if width is None:
            return self.w
        name = f"finger {finger.group!r} of width {width!r} nm"
        if isinstance(width, bool) or not isinstance(width, int):
            raise TypeError(f"{name}: a finger width must be a whole number of nm")
        if width % GRID:
            raise RuleError(f"{name} is off the {GRID} nm grid")
        if width < rule("difftap.2"):
            raise RuleError(f"{name} is under difftap.2, the least channel width ({rule('difftap.2')} nm)")
        if width > self.w:
            raise RuleError(f"{name} is wider than the row's W ({self.w} nm), which must be the widest finger")
        if (self.w - width) % (2 * GRID):
            raise RuleError(f"{name} cannot be centred on the row's W ({self.w} nm) on the {GRID} nm grid: "
                            f"W less the width must be an even number of grid steps")
        return width

    def plan(self, x0: int = 0, y0: int = 0) -> RowGeometry:
        """Every shape of the row with its lower left diffusion corner at (x0, y0), drawn nowhere."""
        if x0 % GRID or y0 % GRID:
            raise RuleError(f"row corner ({x0}, {y0}) is off the {GRID} nm grid")
        return self._plan(x0, y0, self.taps)

    def draw(self, cell, x0: int = 0, y0: int = 0) -> RowGeometry:
        geometry = self.plan(x0, y0)
        for layer, box in geometry.shapes:
            cell.box(layer, box)
        return geometry

    def _plan(self, x0, y0, taps):
        geometry = RowGeometry(self.model, self.w, self.l, self.supply, self.fingers)
        self._islands(geometry, x0, y0, taps)
        self._contact_columns(geometry)
        self._gate_straps(geometry)
        self._dummy_ties(geometry)
        self._npc(geometry)
        boxes = [box for layer, box in geometry.shapes if layer not in SURFACE]
        geometry.extent = boxes[0]
        for box in boxes[1:]:
            geometry.extent = geometry.extent.union(box)
        self._tap_metal(geometry)
        self._implants(geometry)
        return geometry

    # ISLANDS AND GATES, EACH ISLAND CENTRED ON THE ROW'S CENTRE LINE
    def _islands(self, geometry, x0, y0, taps=()):
        def span(width):
            return y0 + (self.w - width) // 2, y0 + (self.w + width) // 2

        def diffusion(x, net, contact_x, width):
            y1, y2 = span(width)
            geometry.diffusions.append(Diffusion(net, Box(x, y1, x + SIDE, y2), contact_x,
                                                 island=len(geometry.islands)))
            return x + SIDE

        def island(x1, x2, width):
            y1, y2 = span(width)
            return Box(x1, y1, x2, y2)

        start = x0
        x = diffusion(x0, self.fingers[0].left, x0 + EDGE, self.widths[0])
        for index, finger in enumerate(self.fingers):
            width = self.widths[index]
            if index > 0:
                previous, before = self.fingers[index - 1], self.widths[index - 1]
                if previous.right == finger.left and not finger.split and before == width and index not in taps:
                    x = diffusion(x, finger.left, x + rule("licon.11"), width)
                else:
                    x = diffusion(x, previous.right, x + rule("licon.11"), before)
                    geometry.islands.append(island(start, x, before))
                    start = x + BREAK
                    if index in taps:
                        column = Box(start, y0, start + TAP, y0 + self.w)
                        geometry.taps.append(column)
                        start = column.x2 + BREAK
                    x = diffusion(start, finger.left, start + EDGE, width)
            y1, y2 = span(width)
            geometry.gates.append(Box(x, y1, x + self.l, y2))
            geometry.beside.append((len(geometry.diffusions) - 1, len(geometry.diffusions)))  # the next one is right
            x += self.l
        x = diffusion(x, self.fingers[-1].right, x + rule("licon.11"), self.widths[-1])
        geometry.islands.append(island(start, x, self.widths[-1]))

        geometry.diff = geometry.islands[0]
        for island in geometry.islands:
            geometry.diff = geometry.diff.union(island)
            geometry.add("diff", island)
        if self.fingers[0].dummy:
            geometry.diffusions[0].outer = True
        if self.fingers[-1].dummy:
            geometry.diffusions[-1].outer = True

    # CONTACT COLUMNS, WITH A MET1 STRIPE ON EVERY DIFFUSION BUT A DUMMY'S OUTER ONE
    @staticmethod
    def _column(y0, w):
        """Licons, li1, mcons and met1 of a contact column over diffusion from y0 to y0 + w."""
        licon_n = max(1, (w - 2 * rule("licon.5c") - rule("licon.1")) // (2 * rule("licon.1")) + 1)
        licon_span = (2 * licon_n - 1) * rule("licon.1")
        licon_y = y0 + snap_down((w - licon_span) // 2)
        li_y1 = licon_y - rule("li.5")
        li_y2 = licon_y + licon_span + rule("li.5")
        mcon_n = (li_y2 - li_y1 - rule("ct.1")) // (rule("ct.1") + rule("ct.2")) + 1
        mcon_span = mcon_n * rule("ct.1") + (mcon_n - 1) * rule("ct.2")
        mcon_y = li_y1 + snap_down((li_y2 - li_y1 - mcon_span) // 2)
        metal_y1 = min(y0, mcon_y - rule("m1.5"))
        metal_y2 = max(y0 + w, mcon_y + mcon_span + rule("m1.5"))
        while (metal_y2 - metal_y1) * SD_METAL < rule("m1.6"):
            metal_y1 -= GRID
            metal_y2 += GRID
        return licon_n, licon_y, (li_y1, li_y2), mcon_n, mcon_y, (metal_y1, metal_y2)

    def _contact_columns(self, geometry):
        columns = [self._column(island.y1, island.height) for island in geometry.islands]
        geometry.columns = [column[2] for column in columns]
        geometry.column = next(column[2] for column, island in zip(columns, geometry.islands)
                               if island.height == self.w)

        for diffusion in geometry.diffusions:
            licon_n, licon_y, (li_y1, li_y2), mcon_n, mcon_y, (metal_y1, metal_y2) = columns[diffusion.island]
            cx = diffusion.contact_x
            for k in range(licon_n):
                ly = licon_y + 2 * k * rule("licon.1")
                geometry.add("licon", Box(cx, ly, cx + rule("licon.1"), ly + rule("licon.1")))
            geometry.add("li1", Box(cx, li_y1, cx + rule("licon.1"), li_y2))
            if diffusion.outer:
                continue
            for k in range(mcon_n):
                my = mcon_y + k * (rule("ct.1") + rule("ct.2"))
                geometry.add("mcon", Box(cx, my, cx + rule("ct.1"), my + rule("ct.1")))
            mx = snap_down(cx + rule("licon.1") // 2 - SD_METAL // 2)
            diffusion.metal = geometry.add("met1", Box(mx, metal_y1, mx + SD_METAL, metal_y2))

    # GATE STRAPS, ONE PER NET AND SIDE
    def _gate_straps(self, geometry):
        spans = {}
        for finger, gate in zip(self.fingers, geometry.gates):
            if not finger.dummy:
                a1, a2 = spans.get((finger.gate, finger.side), (gate.x1, gate.x2))
                spans[(finger.gate, finger.side)] = (min(a1, gate.x1), max(a2, gate.x2))

        # a contact at a row end sits beyond the outermost met1 stripe, so that the stripes can be
        # lengthened across the strap band without meeting the gate pad
        stripes = [d.metal for d in geometry.diffusions if d.metal is not None]
        overhang = (PAD_M1[0] - rule("licon.1")) // 2
        for (net, side), (a1, a2) in spans.items():
            place = self.contacts.get(net, "middle")
            if place == "left":
                lx = min(s.x1 for s in stripes) - rule("m1.2") - PAD_M1[0] + overhang
            elif place == "right":
                lx = max(s.x2 for s in stripes) + rule("m1.2") + overhang
            else:
                lx = (a1 + a2) // 2 - rule("licon.1") // 2
            lx = snap_down(lx)
            geometry.contact_x[(net, side)] = lx
            geometry.spans[(net, side)] = (min(a1, lx - rule("licon.8a")),
                                           max(a2, lx + rule("licon.1") + rule("licon.8a")))
        for (net_a, side_a), (a1, a2) in geometry.spans.items():
            for (net_b, side_b), (b1, b2) in geometry.spans.items():
                if side_a == side_b and net_a < net_b and a1 < b2 + rule("poly.2") and b1 < a2 + rule("poly.2"):
                    raise RuleError(f"gate straps of {net_a!r} and {net_b!r} cross on the {side_a} side")
        geometry.dummy_side = self._dummy_sides(geometry)

        for index, (finger, gate) in enumerate(zip(self.fingers, geometry.gates)):
            side = geometry.dummy_side[index] if finger.dummy else finger.side
            band = geometry.band(side)
            if side == "top":
                geometry.add("poly", Box(gate.x1, gate.y1 - rule("poly.8"), gate.x2, band.y2))
            else:
                geometry.add("poly", Box(gate.x1, band.y1, gate.x2, gate.y2 + rule("poly.8")))

        for (net, side), (a1, a2) in geometry.spans.items():
            band = geometry.band(side)
            geometry.add("poly", Box(a1, band.y1, a2, band.y2))
            lx, ly = geometry.contact_x[(net, side)], band.y1 + rule("licon.8")
            contact = Box(lx, ly, lx + rule("licon.1"), ly + rule("licon.1"))
            geometry.licons[side].append(contact)
            geometry.add("licon", contact)
            geometry.add("li1", contact.grown(rule("li.5"), 0))
            geometry.add("mcon", contact)
            geometry.pads[(net, side)] = geometry.add("met1", self._pad(contact))

    # DUMMY TIES: gate poly and both diffusions joined on li1
    def _dummy_ties(self, geometry):
        for end in ("left", "right"):
            members = self._dummies(end)
            if not members:
                continue
            side = geometry.dummy_side[members[0]]
            ly = geometry.band(side).y1 + rule("licon.8")
            for index in members:
                gate = geometry.gates[index]
                lx = gate.x1 + snap_down((self.l - rule("licon.1")) // 2)
                contact = Box(lx, ly, lx + rule("licon.1"), ly + rule("licon.1"))
                geometry.licons[side].append(contact)
                geometry.add("licon", contact)
            ends = [geometry.diffusions[geometry.beside[members[0]][0]],
                    geometry.diffusions[geometry.beside[members[-1]][1]]]
            geometry.add("li1", Box(ends[0].contact_x, ly, ends[1].contact_x + rule("licon.1"), ly + rule("licon.1")))
            for diffusion in ends:
                cx = diffusion.contact_x
                li_y1, li_y2 = geometry.columns[diffusion.island]
                if side == "top":
                    geometry.add("li1", Box(cx, li_y2 - rule("li.1"), cx + rule("licon.1"), ly + rule("licon.1")))
                else:
                    geometry.add("li1", Box(cx, ly, cx + rule("licon.1"), li_y1 + rule("li.1")))

    # NITRIDE OPENING OVER THE POLY CONTACTS
    @staticmethod
    def _npc(geometry):
        for contacts in geometry.licons.values():
            if contacts:
                x1 = min(c.x1 for c in contacts) - rule("licon.15")
                x2 = max(c.x2 for c in contacts) + rule("licon.15")
                y1 = contacts[0].y1 - rule("licon.15")
                geometry.add("npc", Box(x1, y1, x2, y1 + rule("licon.1") + 2 * rule("licon.15")))

    # TAP COLUMNS: CONTACTED TO MET1, WHICH RUNS THROUGH BOTH STRAP BANDS FOR THE RING TO MEET
    def _tap_metal(self, geometry):
        kind = "p" if self.kind == "nfet" else "n"
        columns = [Box(column.x1, geometry.extent.y1, column.x2, geometry.extent.y2) for column in geometry.taps]
        for column, metal in zip(geometry.taps, columns):
            tap_strip(geometry.add, kind, column, along_x=False, implant=False, metal=metal)
        geometry.taps = columns

    # IMPLANT, THRESHOLD ADJUST AND WELL; A TAP COLUMN TAKES THE OTHER IMPLANT, ABUTTING IN THE MIDDLE OF EACH GAP
    def _implants(self, geometry):
        implant, other = ("nsdm", "psdm") if self.kind == "nfet" else ("psdm", "nsdm")
        whole = geometry.diff.grown(rule("psd.5a"))
        x1 = whole.x1
        for column in geometry.taps:
            half = BREAK // 2
            geometry.add(implant, Box(x1, whole.y1, column.x1 - half, whole.y2))
            geometry.add(other, Box(column.x1 - half, whole.y1, column.x2 + half, whole.y2))
            x1 = column.x2 + half
        geometry.add(implant, Box(x1, whole.y1, whole.x2, whole.y2))
        lvtn = geometry.add("lvtn", geometry.diff.grown(rule("lvtn.4b")))
        if self.kind == "pfet":
            geometry.add("nwell", lvtn.grown(rule("lvtn.10")))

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
        number = len(self._end_run(self.fingers[::-1]))
        return list(range(len(self.fingers) - number, len(self.fingers)))

    def _dummy_sides(self, geometry):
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
                gate = geometry.gates[index]
                x1, x2 = gate.x1 - rule("poly.2"), gate.x2 + rule("poly.2")
                blocked |= {side for (_, side), (a1, a2) in geometry.spans.items() if a1 < x2 and x1 < a2}
            neighbour = self.fingers[members[-1] + 1 if end == "left" else members[0] - 1]
            preferred = "bottom" if neighbour.side == "top" else "top"
            free = [side for side in (preferred, "bottom" if preferred == "top" else "top") if side not in blocked]
            if not free:
                raise RuleError(f"the {end} dummies cannot be tied: gate straps pass them on both sides")
            for index in members:
                sides[index] = free[0]
        return sides

    @staticmethod
    def _pad(contact):
        width, height = PAD_M1
        x1 = snap_down(contact.cx - width // 2)
        y1 = snap_down(contact.cy - height // 2)
        return Box(x1, y1, x1 + width, y1 + height)


class Mosfet:
    """One device of nf fingers with its source at the left end and tied dummies at both ends.

    W and L are in um. With shared=False every finger has an island of its own. A dummy that cannot share
    its neighbour's diffusion, beside a drain or in an unshared row, has an island of its own too, so that
    every finger sees the same diffusion on both sides.
    """

    def __init__(self, model: str, w: float, l: float, nf: int = 2, dummies: int = 1, gate_side: str = "top",
                 shared: bool = True, source: str = "s", drain: str = "d", gate: str = "g", supply: str = None):
        self.model = model
        self.kind = model_kind(model)
        self.nf = count("nf", nf, 1)
        count("dummies", dummies, 0)
        supply = supply or source
        self.source, self.drain, self.gate, self.gate_side, self.supply = source, drain, gate, gate_side, supply
        fingers = []
        for index in range(nf):
            left, right = (source, drain) if index % 2 == 0 else (drain, source)
            fingers.append(Finger("device", gate, left, right, gate_side, split=not shared))
        left = [Finger("dummy", supply, supply, supply) for _ in range(dummies)]
        right = [Finger("dummy", supply, supply, supply, split=not shared and k == 0) for k in range(dummies)]
        self.row = FingerRow(model, w, l, left + fingers + right, supply)
        self.w, self.l = self.row.w, self.row.l

    def plan(self, x0: int = 0, y0: int = 0) -> RowGeometry:
        return self.row.plan(x0, y0)

    def draw(self, cell, x0: int = 0, y0: int = 0) -> RowGeometry:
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
