import os

import klayout.db as kdb

from mantle.tech import DBU_UM, GRID, LAYERS, RuleError


class Box:
    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = min(x1, x2), min(y1, y2)
        self.x2, self.y2 = max(x1, x2), max(y1, y2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def transformed(self, trans):
        """The box moved by a klayout Trans, as placed in a parent cell."""
        found = kdb.Box(*self.as_list()).transformed(trans)
        return Box(found.left, found.bottom, found.right, found.top)

    def overlaps(self, other):
        """Whether the two boxes share area; boxes that only touch do not."""
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def as_list(self):
        return [self.x1, self.y1, self.x2, self.y2]

    def __eq__(self, other):
        return isinstance(other, Box) and self.as_list() == other.as_list()

    def __hash__(self):
        return hash(tuple(self.as_list()))

    def __repr__(self):
        return f"Box({self.x1}, {self.y1}, {self.x2}, {self.y2})"


class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.top = self.layout.create_cell(name)
        self.ports = {}
        self.arrays = []  # placement record entries of the matched arrays drawn here
        self.children = {}  # cell index in this layout of each drawn cell placed here, by name
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, box):
        for value in box.as_list():
            if value % GRID:
                raise RuleError(f"{layer} shape {box} is off the {GRID} nm grid")
        if box.width <= 0 or box.height <= 0:
            raise RuleError(f"{layer} shape {box} is empty")
        self.top.shapes(self.layer(layer)).insert(kdb.Box(*box.as_list()))
        return box

    def region(self, layer, keep, cut=()):
        """The union of the boxes in keep less those in cut, drawn as merged polygons."""
        found = {}
        for name, boxes in (("keep", keep), ("cut", cut)):
            found[name] = kdb.Region()
            for box in boxes:
                if any(value % GRID for value in box.as_list()):
                    raise RuleError(f"{layer} shape {box} is off the {GRID} nm grid")
                found[name].insert(kdb.Box(*box.as_list()))
        shapes = (found["keep"] - found["cut"]).merged()
        if shapes.is_empty():
            raise RuleError(f"{layer} shape is empty")
        self.top.shapes(self.layer(layer)).insert(shapes)
        return shapes

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def port(self, name, metal, box):
        """Pin shape and label on drawn metal, in the top cell."""
        if name in self.ports:
            raise ValueError(f"port {name} is drawn twice")
        self.box(metal, box)
        self.box(f"{metal}.pin", box)
        self.label(f"{metal}.label", name, box.cx - box.cx % GRID, box.cy - box.cy % GRID)
        self.ports[name] = (metal, box)

    def place(self, child, trans):
        """An instance of another drawn cell, whose layout is copied in once under its own name."""
        if child.name == self.name:
            raise ValueError(f"cell {self.name} cannot hold itself")
        if child.name not in self.children:
            found = self.layout.create_cell(child.name)
            found.copy_tree(child.top)
            self.children[child.name] = found.cell_index()
        return self.top.insert(kdb.CellInstArray(self.children[child.name], trans))

    def shapes_on(self, layer):
        region = kdb.Region(self.top.begin_shapes_rec(self.layer(layer)))
        return region.merged()

    def bbox(self):
        b = self.top.bbox()
        return Box(b.left, b.bottom, b.right, b.top)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
