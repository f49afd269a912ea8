import argparse
import math
import os
import pathlib
import re
import sys

import klayout.db as kdb

from mantle.tech import LAYERS as KIT_LAYERS

TECH = pathlib.Path("sky130A", "libs.tech", "magic", "sky130A.tech")  # under $PDK_ROOT
STYLE = "ngspice"
TOLERANCE = 35.0  # percent either side of the extracted value

CONDUCTORS = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
              "met4")
LAYERS = {name: KIT_LAYERS[name] for name in CONDUCTORS}
ROUTING = ("li1", "met1", "met2", "met3", "met4")  # from the bottom up, above poly and diffusion
LABELS = {KIT_LAYERS[f"{name}.label"]: name for name in ROUTING}
CUTS = (
    ("nwell", None, "tap"),  # an n tap joins its well without a cut
    ("poly", "licon", "li1"),
    ("diff", "licon", "li1"),
    ("tap", "licon", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
)

# MAGIC TYPES AND PLANES
# A conductor's own area and fringe lines, and the lines for it as the lower layer of an overlap.
OWN = {
    "nwell": ("nwell", "well"),
    "poly": ("*poly", "active"),
    "li1": ("allli", "locali"),
    "met1": ("allm1", "metal1"),
    "met2": ("allm2", "metal2"),
    "met3": ("allm3", "metal3"),
    "met4": ("allm4", "metal4"),
}
BELOW = {
    ("nwell,pwell", "well"): "nwell",
    ("allactivenonfet", "active"): "diff",
    ("allactive", "active"): "diff",
    ("allpolynonres", "active"): "poly",
    ("allli", "locali"): "li1",
    ("allm1", "metal1"): "met1",
    ("allm2", "metal2"): "met2",
    ("allm3", "metal3"): "met3",
    ("allm4", "metal4"): "met4",
}
UPPER = {types_plane: name for name, types_plane in OWN.items()}

# Magic's planeorder, from the bottom up. Poly and diffusion share the active plane.
PLANE = {"nwell": 1, "diff": 2, "poly": 2, "li1": 3, "met1": 4, "met2": 5, "met3": 6, "met4": 7}
EDGES = ("poly",) + ROUTING  # conductors with sidewall and side-overlap lines
TARGETS = ("nwell", "diff", "poly") + ROUTING  # conductors that an edge on another plane can fringe onto

# Magic's fixed factor (FRINGE_MULT in extract/ExtTech.c) from an area or overlap value C in aF/um^2 to the
# reach of a fringe field. The share of an edge's fringe that ends within d um of the edge is (2/pi) atan(0.02 C d).
FRINGE_MULT = 0.02

SCALE = {
    "a": 1e-18,
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
    "t": 1e12,
}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?(f)?", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s\$.*|;.*")


class WireCapError(Exception):
    """A netlist, a layout or a tech file that cannot be read as asked. Never a zero."""


# NETLIST
def value_fF(text):
    """A SPICE capacitance (plain float in farads or with a scale suffix) in fF, or None."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    number, suffix, _ = match.groups()
    scale = SCALE[suffix.lower()] if suffix else 1.0
    return float(number) * scale * 1e15


def logical_lines(path):
    """(first line number, text) of every statement, with + continuations joined and comments dropped."""
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise WireCapError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WireCapError(f"{path}: cannot be read ({error})") from None

    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise WireCapError(f"{path}:{number}: continuation line with no statement before it")
            statements[-1][1] += " " + line[1:].strip()
            continue
        statements.append([number, line])
    return statements


def net_totals(path):
    """{net: fF}, the sum of every capacitor that has the net on either terminal."""
    totals = {}
    subcircuits = 0
    statements = logical_lines(path)
    for number, line in statements:
        words = line.split()
        if words[0].lower() == ".subckt":
            subcircuits += 1
            continue
        if words[0][0] not in "Cc":
            continue

        if len(words) < 4:
            raise WireCapError(f"{path}:{number}: capacitor {words[0]} has no value: {line!r}")
        text = words[3]
        key, _, given = text.partition("=")
        if given and key.lower() in ("c", "value"):
            text = given
        value = value_fF(text)
        if value is None:
            raise WireCapError(f"{path}:{number}: capacitor {words[0]} has an unreadable value {words[3]!r}")

        for net in dict.fromkeys(words[1:3]):
            totals[net] = totals.get(net, 0.0) + value
    if not subcircuits:
        raise WireCapError(f"{path}: no .subckt line in {len(statements)} statements, so no extracted cell")
    return totals


def extremes(totals, nets):
    """((net, fF), (net, fF)) of the least and the greatest of the named nets."""
    nets = list(nets)
    if not nets:
        raise WireCapError("no net is named")
    absent = [net for net in nets if net not in totals]
    if absent:
        raise WireCapError(f"no capacitor names the net {', '.join(absent)}")
    least = min(nets, key=lambda net: totals[net])
    greatest = max(nets, key=lambda net: totals[net])
    return (least, totals[least]), (greatest, totals[greatest])


# TECH FILE
class Coefficients:
    """Area (aF/um^2), fringe, sidewall and side-overlap (aF/um) and overlap (aF/um^2) values of one tech file."""

    def __init__(self, path):
        self.path = path
        self.area = {}
        self.fringe = {}
        self.overlap = {}
        self.units = None
        self.halo = None  # um, how far an edge looks for its neighbours
        self.sidewall = {}  # layer: (aF/um at 1 um apart, offset in um)
        self.sideoverlap = {}  # (edge layer, layer that it fringes onto): aF/um

    def between(self, first, second):
        """The overlap value of two conductors on different planes, whichever is on top."""
        upper, lower = (first, second) if PLANE[first] > PLANE[second] else (second, first)
        return self.overlap[(upper, lower)]


def tech_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WireCapError("PDK_ROOT is not set, so the Magic tech file cannot be found")
    return pathlib.Path(root) / TECH


def read_coefficients(path=None):
    """Nominal capacitance lines and the side halo of extract style ngspice."""
    path = pathlib.Path(path) if path else tech_path()
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WireCapError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WireCapError(f"{path}: cannot be read ({error})") from None

    found = Coefficients(path)
    section = style = seen = False
    active = True
    for number, raw in enumerate(lines, 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            style = len(words) > 1 and words[1] == STYLE
            seen = seen or style
            active = True
            continue
        if not style:
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or "()" in names
            continue
        if not active:
            continue

        try:
            # an area line may name the types that it is over, between the plane and the value
            if words[0] == "units" and len(words) == 2:
                found.units = words[1]
            elif words[0] == "sidehalo" and len(words) == 2:
                found.halo = float(words[1])
            elif words[0] in ("defaultareacap", "defaultperimeter") and len(words) in (4, 6):
                layer = UPPER.get((words[1], words[2]))
                if layer:
                    table = found.area if words[0] == "defaultareacap" else found.fringe
                    table[layer] = float(words[-1])
            elif words[0] == "defaultoverlap" and len(words) == 6:
                upper = UPPER.get((words[1], words[2]))
                lower = BELOW.get((words[3], words[4]))
                if upper and lower:
                    found.overlap[(upper, lower)] = float(words[5])
            elif words[0] == "defaultsidewall" and len(words) in (4, 5):
                layer = UPPER.get((words[1], words[2]))
                if layer:
                    offset = float(words[4]) if len(words) == 5 else 0.0
                    found.sidewall[layer] = (float(words[3]), offset)
            elif words[0] == "defaultsideoverlap" and len(words) == 6:
                edge = UPPER.get((words[1], words[2]))
                target = BELOW.get((words[3], words[4]))
                if edge and target:
                    found.sideoverlap[(edge, target)] = float(words[5])
        except ValueError:
            raise WireCapError(f"{path}:{number}: value cannot be read: {raw.strip()!r}") from None

    if not section:
        raise WireCapError(f"{path}: no extract section")
    if not seen:
        raise WireCapError(f"{path}: no extract style {STYLE}")

    if found.units != "microns":
        raise WireCapError(f"{path}: extract style {STYLE} is not in 'units microns'")

    # every coefficient the estimate can ask for
    for layer, (types, plane) in OWN.items():
        if layer not in found.area:
            raise WireCapError(f"{path}: no 'defaultareacap {types} {plane}' line in extract style {STYLE}")
        if layer not in found.fringe and layer != "nwell":
            raise WireCapError(f"{path}: no 'defaultperimeter {types} {plane}' line in extract style {STYLE}")
    for upper in ("poly",) + ROUTING:
        for lower in lower_layers(upper):
            if (upper, lower) not in found.overlap:
                types, plane = OWN[upper]
                raise WireCapError(f"{path}: no 'defaultoverlap {types} {plane}' line over {lower} in style {STYLE}")
    if found.halo is None or found.halo <= 0:
        raise WireCapError(f"{path}: no 'sidehalo' line with a positive distance in extract style {STYLE}")
    for edge in EDGES:
        types, plane = OWN[edge]
        if edge not in found.sidewall:
            raise WireCapError(f"{path}: no 'defaultsidewall {types} {plane}' line in extract style {STYLE}")
        for target in TARGETS:
            if PLANE[target] != PLANE[edge] and (edge, target) not in found.sideoverlap:
                raise WireCapError(
                    f"{path}: no 'defaultsideoverlap {types} {plane}' line onto {target} in extract style {STYLE}"
                )
    return found


def lower_layers(layer):
    """Conductors below poly or a routing layer, nearest first. Poly comes before diffusion on Magic's active plane."""
    if layer == "poly":
        return ("nwell",)
    index = ROUTING.index(layer)
    return tuple(reversed(ROUTING[:index])) + ("poly", "diff", "nwell")


def upper_layers(layer):
    """Poly and routing layers above a conductor, nearest first."""
    if layer == "nwell":
        return ("poly",) + ROUTING
    if layer in ("poly", "diff"):
        return ROUTING
    return ROUTING[ROUTING.index(layer) + 1 :]


# DRAWN GEOMETRY
class Drawn:
    """Every conductor of a cell flattened and merged, with its nets traced from the top cell's labels."""

    def __init__(self, gds, cell):
        self.gds = gds
        layout = kdb.Layout()
        try:
            layout.read(str(gds))
        except (RuntimeError, OSError) as error:
            raise WireCapError(f"{gds}: cannot be read ({error})") from None
        if not layout.has_cell(cell):
            raise WireCapError(f"{gds}: no cell {cell}")
        self.layout = layout
        self.top = layout.cell(cell)
        self.um2 = layout.dbu**2
        self.um = layout.dbu

        self.shapes = {name: self.region(*spec) for name, spec in LAYERS.items()}
        self.gate = self.shapes["poly"] & self.shapes["diff"]
        self.shapes["diff"] = self.shapes["diff"] - self.shapes["poly"]  # sources and drains only
        self.labels = self.read_labels()

    def region(self, layer, datatype):
        index = self.layout.find_layer(kdb.LayerInfo(layer, datatype))
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def read_labels(self):
        """{name: [(layer, point)]} of the top cell. Labels inside subcells name the subcell's own pins."""
        labels = {}
        for spec, layer in LABELS.items():
            index = self.layout.find_layer(kdb.LayerInfo(*spec))
            if index is None:
                continue
            for shape in self.top.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                labels.setdefault(text.string, []).append((layer, text.trans.disp))
        return labels

    def net(self, name):
        """{conductor: Region} of one labelled net, traced through every cut layer."""
        if name not in self.labels:
            raise WireCapError(f"{self.gds}: no label {name} in cell {self.top.name}")
        found = {layer: kdb.Region() for layer in ("nwell", "poly", "diff", "tap") + ROUTING}
        for layer, point in self.labels[name]:
            touched = self.shapes[layer].interacting(kdb.Region(kdb.Box(point, point).enlarged(1)))
            if touched.is_empty():
                x, y = point.x * self.um, point.y * self.um
                raise WireCapError(f"{self.gds}: label {name} at ({x:g}, {y:g}) um lies on no {layer} shape")
            found[layer] += touched

        size = None
        while size != (size := sum(region.area() for region in found.values())):
            for lower, cut, upper in CUTS:
                if cut:
                    joined = self.shapes[cut].interacting(found[lower]) + self.shapes[cut].interacting(found[upper])
                    found[lower] = (found[lower] + self.shapes[lower].interacting(joined)).merged()
                    found[upper] = (found[upper] + self.shapes[upper].interacting(joined)).merged()
                else:
                    found[lower] = (found[lower] + self.shapes[lower].interacting(found[upper])).merged()
                    found[upper] = (found[upper] + self.shapes[upper].interacting(found[lower])).merged()
        found["diff"] = (found["diff"] + found.pop("tap")).merged()
        return found


# ESTIMATE
def conductors(drawn):
    """Every conductor as a lower layer: poly with its gates, and diffusion with taps."""
    every = {layer: drawn.shapes[layer] for layer in ("nwell", "poly") + ROUTING}
    every["diff"] = (drawn.shapes["diff"] + drawn.shapes["tap"]).merged()
    return every


def contributions(drawn, net, coefficients):
    """{(kind, upper, lower): fF} of one traced net's area and perimeter.

    kind is "area" for the net's own shape on upper over lower (another net, or "field"),
    "fringe" for the perimeter of the net's own shape on upper, and "above" for another
    net's shape on upper over the net's own shape on lower.
    """
    every = conductors(drawn)
    parts = {}

    def add(key, value_aF):
        if value_aF:
            parts[key] = parts.get(key, 0.0) + value_aF / 1000.0

    # own well, a junction that Magic counts as wiring
    add(("area", "nwell", "field"), net["nwell"].area() * drawn.um2 * coefficients.area["nwell"])

    # own poly without the gates, and own routing, down to the nearest conductor
    for upper in ("poly",) + ROUTING:
        remaining = net[upper]
        if upper == "poly":
            remaining = remaining - drawn.gate
            edges = remaining.edges() - drawn.gate.edges()  # where wiring meets a gate, the poly goes on
        else:
            edges = remaining.edges()
        if remaining.is_empty():
            continue
        add(("fringe", upper, None), edges.length() * drawn.um * coefficients.fringe[upper])
        for lower in lower_layers(upper):
            other = (remaining & every[lower]) - net[lower]
            add(("area", upper, lower), other.area() * drawn.um2 * coefficients.overlap[(upper, lower)])
            remaining = remaining - every[lower]
        add(("area", upper, "field"), remaining.area() * drawn.um2 * coefficients.area[upper])

    # other nets over the net, down to the nearest conductor
    for lower in ("nwell", "diff", "poly") + ROUTING:
        exposed = net[lower]
        if lower == "nwell":
            exposed = exposed - every["diff"]
        for upper in upper_layers(lower):
            if exposed.is_empty():
                break
            candidates = every[upper] - drawn.gate if upper == "poly" else every[upper]
            other = (exposed & candidates) - net[upper]
            add(("above", upper, lower), other.area() * drawn.um2 * coefficients.overlap[(upper, lower)])
            exposed = exposed - every[upper]
    return parts


OTHER = -1  # an edge or a shape of a net that is not named
OUTWARD = (kdb.Trans.R0, kdb.Trans.R90, kdb.Trans.R180, kdb.Trans.R270)  # each turns one side of a shape to face +x


def share(reach, distance_um):
    """The part of an edge's fringe that ends within distance_um of the edge."""
    return 2.0 / math.pi * math.atan(reach * distance_um)


def rectangles(region):
    """(left, bottom, right, top) boxes in dbu that tile a Manhattan region."""
    found = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        found.append((box.left, box.bottom, box.right, box.top))
    return found


def turned(box, turn):
    box = kdb.Box(*box).transformed(turn)
    return box.left, box.bottom, box.right, box.top


class Grid:
    """Boxes of conductors, filed by the squares of a coarse grid that they cover."""

    def __init__(self, size):
        self.size = size
        self.cells = {}
        self.items = []

    def squares(self, box):
        left, bottom, right, top = box
        for column in range(left // self.size, (right - 1) // self.size + 1):
            for row in range(bottom // self.size, (top - 1) // self.size + 1):
                yield column, row

    def add(self, box, who, whole=False):
        self.items.append((box, who, whole))
        for square in self.squares(box):
            self.cells.setdefault(square, []).append(len(self.items) - 1)

    def near(self, box):
        found = set()
        for square in self.squares(box):
            found.update(self.cells.get(square, ()))
        return [self.items[index] for index in found]


def side_map(own, edges, turn, facing):
    """{x: [(low, high, who)]} of the edges that face +x (facing 1) or -x (facing -1) once turned.

    A region keeps its shape on the right-hand side of each edge, so an edge facing +x runs
    downwards. The named nets' edges come first and the rest are OTHER.
    """
    found = {}
    for who, group in list(enumerate(own)) + [(OTHER, edges)]:
        for edge in group.transformed(turn).each():
            if edge.p1.x != edge.p2.x or (edge.p1.y - edge.p2.y) * facing <= 0:
                continue
            found.setdefault(edge.p1.x, []).append((min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y), who))
    return found


def side_at(found, x, bottom, top):
    """Who owns the edge at x halfway between bottom and top, or None where no edge counts."""
    middle = bottom + top
    for low, high, who in found.get(x, ()):
        if 2 * low < middle < 2 * high:
            return who
    return None


def side_contributions(drawn, nets, coefficients):
    """{name: {(kind, edge layer, other layer): fF}} of the sidewall and side-overlap terms.

    nets maps each name to its traced net. Each side of a poly, li1 or metal shape looks
    straight out as far as the side halo. The first shape on its own layer ends the look,
    whatever its net. With a shape of another net there, the two couple by C L / (s + offset)
    ("sidewall"), and the side keeps only (2/pi) atan(0.02 A s) of its fringe to substrate
    (a negative "fringe" part, A the area value of the layer). A conductor on another plane
    inside the look takes the share of the fringe between its near and far distance, at
    the reach of the overlap value of the two layers and less what the planes between
    cover ("side"). A conductor below takes the same share out of the fringe to substrate,
    in full when it belongs to the same net.
    """
    names = list(nets)
    parts = {name: {} for name in names}
    every = conductors(drawn)
    for layer, region in every.items():
        if not region.non_rectilinear().is_empty():
            raise WireCapError(f"{drawn.gds}: {layer} has an angled edge, which the side terms cannot follow")
    active = (drawn.shapes["diff"] + drawn.gate + drawn.shapes["tap"]).merged()
    halo = round(coefficients.halo / drawn.um)
    um = drawn.um

    def add(who, key, value_aF):
        if who != OTHER and value_aF:
            found = parts[names[who]]
            found[key] = found.get(key, 0.0) + value_aF / 1000.0

    for layer in EDGES:
        # Magic skips a poly edge against a gate and looks through gates, so gates are left out here
        shapes = every[layer] - drawn.gate if layer == "poly" else every[layer]
        if shapes.is_empty():
            continue
        edges = shapes.edges() - active.edges() if layer == "poly" else shapes.edges()
        own = [((net[layer] - drawn.gate) if layer == "poly" else net[layer]).edges() & edges for net in nets.values()]
        sidewall, offset = coefficients.sidewall[layer]
        fringe = coefficients.fringe[layer]
        reach_down = FRINGE_MULT * coefficients.area[layer]

        # conductors on other planes, less what the planes between cover
        targets = []
        for target in TARGETS:
            if PLANE[target] == PLANE[layer] or every[target].is_empty():
                continue
            low, high = sorted((PLANE[target], PLANE[layer]))
            between = sum((every[other] for other in TARGETS if low < PLANE[other] < high), kdb.Region())
            visible = every[target] - between
            claimed = sum((net[target] for net in nets.values()), kdb.Region())
            pieces = [(who, False, rectangles(visible & net[target])) for who, net in enumerate(nets.values())]
            pieces.append((OTHER, False, rectangles(visible - claimed)))
            below = PLANE[target] < PLANE[layer]
            if below:
                pieces += [(who, True, rectangles(net[target])) for who, net in enumerate(nets.values())]
            value = coefficients.sideoverlap[(layer, target)]
            reach = FRINGE_MULT * coefficients.between(layer, target)
            targets.append((target, below, value, reach, pieces))

        for turn in OUTWARD:
            facing = shapes.transformed(turn)
            looks = rectangles(facing.minkowski_sum(kdb.Edge(0, 0, halo, 0)) - facing)
            outward = side_map(own, edges, turn, 1)
            inward = side_map(own, edges, turn, -1)

            # named nets' conductors apart, because a look from another net only needs those
            grids = []
            for target, below, value, reach, pieces in targets:
                named, rest = Grid(halo), Grid(halo)
                for who, whole, boxes in pieces:
                    for box in boxes:
                        (rest if who == OTHER else named).add(turned(box, turn), who, whole)
                grids.append((target, below, value, reach, named, rest))

            for look in looks:
                left, bottom, right, top = look
                owner = side_at(outward, left, bottom, top)
                if owner is None:
                    continue
                length = (top - bottom) * um

                # neighbour on the same layer
                if right - left < halo:
                    gap = (right - left) * um
                    neighbour = side_at(inward, right, bottom, top)
                    if neighbour is not None and neighbour != owner:
                        # Magic finds each pair from both sides, so each side adds half
                        value_aF = sidewall / 2 * length / (gap + offset)
                        add(owner, ("sidewall", layer, None), value_aF)
                        add(neighbour, ("sidewall", layer, None), value_aF)
                    add(owner, ("fringe", layer, None), -fringe * length * (1 - share(reach_down, gap)))

                # conductors on other planes
                for target, below, value, reach, named, rest in grids:
                    found = named.near(look) + (rest.near(look) if owner != OTHER else [])
                    for box, who, whole in found:
                        near, far = max(left, box[0]), min(right, box[2])
                        span = min(top, box[3]) - max(bottom, box[1])
                        if far <= near or span <= 0 or (whole and who != owner):
                            continue
                        near, far, span = (near - left) * um, (far - left) * um, span * um
                        if who != owner:
                            value_aF = value * span * (share(reach, far) - share(reach, near))
                            add(owner, ("side", layer, target), value_aF)
                            add(who, ("side", layer, target), value_aF)
                        if below and owner != OTHER and (who != owner or whole):
                            lost = fringe * span * (share(reach_down, far) - share(reach_down, near))
                            add(owner, ("fringe", layer, None), -lost)
    return parts


def estimate(gds, cell, nets, tech=None):
    """{net: fF}, a hand estimate of each named net's wiring capacitance from the drawn geometry.

    The cell is flattened and each net is traced from its labels in the top cell through
    licon, mcon and the vias, and from an n tap into its n-well. Every poly, li1 and metal
    shape of the net adds its area and its perimeter. The area goes to the nearest
    conductor below it at the kit's overlap value (another net), to nothing (the same
    net), or to the substrate at the area value when nothing lies below. The perimeter
    goes to the substrate at the fringe value. Shapes of other nets that lie over the
    net's own shapes add the overlap value in the same way, because Magic counts that
    capacitance on both of its nets. An n-well adds its area at the kit's well value.

    Each side of a shape then couples to its neighbour on the same layer and fringes onto
    conductors on other planes within the side halo, as side_contributions describes.
    In a dense cell they can be more than half of Magic's figure. The values are the
    nominal defaultareacap, defaultperimeter, defaultoverlap, defaultsidewall and
    defaultsideoverlap lines and the sidehalo of extract style ngspice in the kit's Magic
    tech file under $PDK_ROOT. A conductor with an angled edge is an error, and the corner
    fringe of "extract do corners", which is off by default, is left out.

    Poly over diffusion is a transistor gate and belongs to the device, and diffusion is
    in the device model as AD, AS, PD and PS, so neither adds its own area or fringe.
    Both still take the overlap of other nets' shapes above them. Magic gives every
    capacitance to substrate to its substrate net, so that net's extracted total also
    holds the substrate capacitance of every other net, which the estimate gives to none.
    """
    coefficients = read_coefficients(tech)
    drawn = Drawn(gds, cell)
    traced = {name: drawn.net(name) for name in nets}
    sides = side_contributions(drawn, traced, coefficients)
    return {
        name: sum(contributions(drawn, net, coefficients).values()) + sum(sides[name].values())
        for name, net in traced.items()
    }


# COMMAND
def ratio_line(name, extracted, estimated):
    ratio = estimated / extracted if extracted else float("inf")
    return ratio, f"{name}: extracted {extracted:.2f} fF, estimate {estimated:.2f} fF, ratio {ratio:.2f}"


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m mantle.wirecap", description="Wiring capacitance per net.")
    parser.add_argument("--estimate", nargs=2, metavar=("GDS", "CELL"), help="compare with a hand estimate")
    parser.add_argument("--within", type=float, default=TOLERANCE, metavar="PCT", help="tolerance in percent (35)")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("nets", metavar="NET", nargs="+")
    try:
        options = parser.parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0

    try:
        if options.within <= 0:
            raise WireCapError(f"--within {options.within:g} is not a positive percentage")
        totals = net_totals(options.netlist)
        (least, least_fF), (greatest, greatest_fF) = extremes(totals, options.nets)
        if options.estimate:
            gds, cell = options.estimate
            estimated = estimate(gds, cell, options.nets)
    except WireCapError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # a crash is never a pass
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    outside = []
    for name in options.nets:
        if options.estimate:
            ratio, line = ratio_line(name, totals[name], estimated[name])
            if abs(ratio - 1.0) * 100.0 > options.within:
                outside.append(name)
        else:
            line = f"{name}: {totals[name]:.2f} fF"
        print(line)
    print(f"least: {least} {least_fF:.2f} fF")
    print(f"greatest: {greatest} {greatest_fF:.2f} fF")
    if not options.estimate:
        return 0
    if outside:
        print(f"outside {options.within:g}%: {', '.join(outside)}")
        return 1
    print(f"every estimate within {options.within:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
