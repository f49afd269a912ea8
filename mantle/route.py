import klayout.db as kdb

from mantle.layout import Box
from mantle.tech import CUTS, GRID, HUGE, LAYERS, METALS, STACK, cut_between, min_area, pad, rule, spacing, \
    track_pitch, width

DIRECTIONS = {"met1": "horizontal", "met2": "vertical", "met3": "horizontal"}
LAYERS_OWNED = STACK + list(CUTS)


class RouteError(ValueError):
    """A route that would short two nets, break a spacing rule or leave the grid."""


def region(box):
    return kdb.Region(kdb.Box(*box.as_list()))


def ceil_grid(value):
    return -(-value // GRID) * GRID


def known(layer):
    if layer not in LAYERS_OWNED:
        raise RouteError(f"unknown layer {layer!r} (the router knows {', '.join(LAYERS_OWNED)})")


class TrackGrid:
    """Tracks of each routing layer over an area, at the pitches of mantle.tech.

    The origin sets where the tracks fall: one horizontal track of every layer runs through its y and one
    vertical track through its x. Track 0 is the lowest or leftmost whose wire lies inside the area.
    """

    def __init__(self, area, origin=None, layers=DIRECTIONS):
        self.area = area
        self.origin = origin if origin is not None else (area.x1, area.y1)
        self.layers = {}
        for metal in layers:
            if metal not in DIRECTIONS:
                raise RouteError(f"{metal!r} is not a track layer (track layers: {', '.join(DIRECTIONS)})")
            horizontal = DIRECTIONS[metal] == "horizontal"
            phase, low, high = (self.origin[1], area.y1, area.y2) if horizontal else (self.origin[0], area.x1, area.x2)
            half, pitch = width(metal) // 2, track_pitch(metal)
            start = phase + -(-(low + half - phase) // pitch) * pitch
            count = (high - half - start) // pitch + 1
            if count < 1:
                raise RouteError(f"{area} holds no {metal} track")
            self.layers[metal] = (start, count)

    def direction(self, metal):
        known(metal)
        if metal not in self.layers:
            raise RouteError(f"{metal} has no tracks in this grid (track layers: {', '.join(self.layers)})")
        return DIRECTIONS[metal]

    def count(self, metal):
        self.direction(metal)
        return self.layers[metal][1]

    def position(self, metal, index):
        self.direction(metal)
        start, count = self.layers[metal]
        if not 0 <= index < count:
            raise RouteError(f"{metal} has no track {index}: the grid holds tracks 0 to {count - 1}")
        return start + index * track_pitch(metal)

    def index(self, metal, coordinate):
        """The track at a coordinate across the layer's direction; a coordinate between tracks is an error."""
        self.direction(metal)
        start, count = self.layers[metal]
        offset = coordinate - start
        index = offset // track_pitch(metal)
        if offset % track_pitch(metal) or not 0 <= index < count:
            axis = "y" if DIRECTIONS[metal] == "horizontal" else "x"
            raise RouteError(f"{axis} {coordinate} lies off every {metal} track")
        return index


class Router:
    """Wires, vias, straps and ports of named nets on a cell, each shape owned by its net.

    A shape that would touch another net's shape, or come closer than its layer's spacing, is refused with both
    nets named, and nothing is drawn for it. Shapes of placed cells that touch none of their ports block every net.
    """

    def __init__(self, cell, grid, keepout=()):
        self.cell = cell
        self.grid = grid
        self.keepout = []
        for entry in keepout:
            box, layers, reason = entry if isinstance(entry, tuple) else (entry, None, "keep-out")
            for layer in layers or ():
                known(layer)
            self.keepout.append((box, set(layers) if layers else None, reason))
        self.owned = {layer: {} for layer in LAYERS_OWNED}
        self.drawn = []  # (net, layer, box) in drawing order

    # OWNERSHIP
    def block(self, layer, shapes, owner):
        """Shapes already drawn that belong to owner, a net or a description of an unknown one."""
        known(layer)
        found = self.owned[layer].setdefault(owner, kdb.Region())
        found.insert(shapes if isinstance(shapes, kdb.Region) else region(shapes))

    def check(self, net, layer, box):
        known(layer)
        area = self.grid.area
        if box.x1 < area.x1 or box.y1 < area.y1 or box.x2 > area.x2 or box.y2 > area.y2:
            raise RouteError(f"{net}: {layer} at {box} leaves the grid {area}")
        for found, layers, reason in self.keepout:
            if (layers is None or layer in layers) and box.overlaps(found):
                raise RouteError(f"{net}: {layer} at {box} enters the {reason} at {found}")
        if layer in METALS and min(box.width, box.height) < width(layer):
            raise RouteError(f"{net}: {layer} at {box} is narrower than {METALS[layer][0]} ({width(layer)} nm)")
        gap = spacing(layer) if layer in METALS else rule(CUTS[layer][3])
        shape = region(box)
        for owner, found in self.owned[layer].items():
            if owner == net and layer in METALS:
                continue
            if owner != net and not found.interacting(shape).is_empty():
                raise RouteError(f"{net}: {layer} at {box} runs into a shape owned by {owner}")
            near = found if owner != net else found - shape
            if not shape.separation_check(near, gap).is_empty():
                raise RouteError(f"{net}: {layer} at {box} comes within {gap} nm of a shape owned by {owner}")

    def claim(self, net, layer, box):
        """Check, draw and own one box."""
        self.check(net, layer, box)
        self.cell.box(layer, box)
        self.block(layer, box, net)
        self.drawn.append((net, layer, box))
        return box

    # PLACED CELLS
    def instance(self, child, trans, nets, name):
        """Place a drawn cell, own its shapes and return its ports as {port: (metal, box)} in this cell.

        nets maps each port of the child to a net here. Shapes on the port's metal that touch its port box are
        that net's; every other shape blocks all nets.
        """
        missing = sorted(set(child.ports) - set(nets))
        if missing:
            raise RouteError(f"{name}: no net given for port {', '.join(missing)}")
        self.cell.place(child, trans)
        pins = {port: (metal, box.transformed(trans)) for port, (metal, box) in child.ports.items()}
        for layer in LAYERS_OWNED:
            index = child.layout.find_layer(*LAYERS[layer])
            if index is None:
                continue
            shapes = kdb.Region(child.top.begin_shapes_rec(index)).merged().transformed(trans)
            for port, (metal, box) in pins.items():
                if metal == layer:
                    taken = shapes.interacting(region(box))
                    self.block(layer, taken, nets[port])
                    shapes -= taken
            if not shapes.is_empty():
                self.block(layer, shapes, f"{name} (no port)")
        return pins

    # WIRES ON TRACKS
    def wire(self, net, layer, track, start, end):
        """A minimum-width wire along a track, from start to end along its direction, with square ends."""
        along = self.grid.direction(layer)
        centre = self.grid.position(layer, track)
        half = width(layer) // 2
        low, high = min(start, end) - half, max(start, end) + half
        box = Box(low, centre - half, high, centre + half) if along == "horizontal" \
            else Box(centre - half, low, centre + half, high)
        return self.claim(net, layer, box)

    def via(self, net, lower, upper, x, y):
        """A via stack at (x, y) from lower to upper, each metal padded by its enclosures and area rule.

        The point must lie on a track of every track layer of the stack, and every pad inside the grid.
        """
        known(lower)
        known(upper)
        if lower not in STACK or upper not in STACK or STACK.index(lower) >= STACK.index(upper):
            raise RouteError(f"{net}: no via stack leads from {lower} up to {upper}")
        metals = STACK[STACK.index(lower):STACK.index(upper) + 1]
        for metal in metals:
            if metal in self.grid.layers:
                self.grid.index(metal, y if DIRECTIONS[metal] == "horizontal" else x)
        shapes = []
        for below, above in zip(metals, metals[1:]):
            cut = cut_between(below, above)
            size = rule(CUTS[cut][2])
            shapes.append((cut, Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)))
        cuts_here = [cut for cut, _ in shapes]
        for metal in metals:
            cuts = [cut for cut in cuts_here if metal in CUTS[cut][:2]]
            across = max(pad(cut, metal)[0] for cut in cuts)
            along = max(max(pad(cut, metal)[1] for cut in cuts), ceil_grid(-(-min_area(metal) // across)))
            horizontal = DIRECTIONS.get(metal, "horizontal" if metal == "li1" else "vertical") == "horizontal"
            half_x, half_y = (along // 2, across // 2) if horizontal else (across // 2, along // 2)
            shapes.append((metal, Box(x - half_x, y - half_y, x + half_x, y + half_y)))
        for layer, box in shapes:
            self.check(net, layer, box)
        return [self.claim(net, layer, box) for layer, box in shapes]

    # PINS
    def stub(self, net, pin, to):
        """Lengthen a pin (metal, box) along its longer side until it reaches coordinate to."""
        metal, box = pin
        if box.height > box.width:
            if box.y1 <= to <= box.y2:
                return None
            found = Box(box.x1, min(box.y2, to), box.x2, max(box.y1, to))
        elif box.width > box.height:
            if box.x1 <= to <= box.x2:
                return None
            found = Box(min(box.x2, to), box.y1, max(box.x1, to), box.y2)
        else:
            raise RouteError(f"{net}: the square pin at {box} has no axis to lengthen")
        return self.claim(net, metal, found)

    def join(self, net, layer, track, pins):
        """Pins of one net joined by a wire on a track: a pin across the track is lengthened onto it, a pin of
        the metal below is reached by a via, and a pin along the track must lie on it."""
        if len(pins) < 2:
            raise RouteError(f"{net}: a route needs two pins or more, and has {len(pins)}")
        along = self.grid.direction(layer)
        centre = self.grid.position(layer, track)
        half = width(layer) // 2
        spans = []
        for metal, box in pins:
            known(metal)
            low, high, side_low, side_high = (box.y1, box.y2, box.x1, box.x2) if along == "horizontal" \
                else (box.x1, box.x2, box.y1, box.y2)
            across = (box.height > box.width) == (along == "horizontal")
            if metal == layer and across:
                self.stub(net, (metal, box), centre - half if centre - half < low else centre + half)
                spans.append(((side_low + side_high) // 2,) * 2)
            elif metal == layer and low <= centre - half and centre + half <= high:
                spans.append((side_low + half, side_high - half))
            elif metal in STACK and STACK.index(metal) + 1 == STACK.index(layer) and low <= centre <= high:
                middle = self.landing(metal, side_low, side_high)
                if middle is None:
                    raise RouteError(f"{net}: the {metal} pin at {box} crosses no {metal} track under {layer} "
                                     f"track {track}")
                point = (middle, centre) if along == "horizontal" else (centre, middle)
                self.via(net, metal, layer, *point)
                spans.append((middle, middle))
            else:
                raise RouteError(f"{net}: the {metal} pin at {box} lies off {layer} track {track}")
        return self.wire(net, layer, track, min(low for low, _ in spans), max(high for _, high in spans))

    def landing(self, metal, low, high):
        """Where a via may land on a pin of metal spanning low to high: the track nearest its middle, or the
        middle itself on a layer without tracks."""
        middle = (low + high) // 2
        middle -= middle % GRID
        if metal not in self.grid.layers:
            return middle
        start, count = self.grid.layers[metal]
        pitch = track_pitch(metal)
        inside = [start + k * pitch for k in range(count) if low <= start + k * pitch <= high]
        return min(inside, key=lambda found: abs(found - middle)) if inside else None

    # STRAPS AND PORTS
    def strap(self, net, layer, box):
        """A wide bar anywhere on the grid, such as a supply strap; huge metal is refused."""
        if box.width > HUGE and box.height > HUGE:
            raise RouteError(f"{net}: the {layer} strap at {box} is wider than {HUGE} nm both ways, "
                             f"which needs the wide-metal spacing the router does not keep")
        return self.claim(net, layer, box)

    def port(self, net, layer, box):
        """The cell's port: the metal box, its pin shape and its label, in the top cell."""
        if layer not in METALS or layer == "li1":
            raise RouteError(f"port {net}: {layer!r} is not a metal for a port")
        self.check(net, layer, box)
        self.cell.port(net, layer, box)
        self.block(layer, box, net)
        self.drawn.append((net, layer, box))
        return box
