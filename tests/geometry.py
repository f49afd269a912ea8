import klayout.db as kdb

from mantle.tech import LAYERS


def region(cell, name):
    layer = cell.layout.find_layer(*LAYERS[name])
    if layer is None:
        return kdb.Region()
    return kdb.Region(cell.top.begin_shapes_rec(layer)).merged()


def gates(cell):
    """Poly over diff, one polygon per channel."""
    return (region(cell, "poly") & region(cell, "diff")).merged()


class Read:
    """A written GDS file read back, with the same queries as a drawn cell."""

    def __init__(self, path, name):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(name)
        assert self.top is not None, f"{path} holds no cell {name}"


def channels(cell, well):
    """(x, W, L) of every channel inside or outside the n-well, left to right, in nm."""
    inside = region(cell, "nwell")
    found = gates(cell)
    found = found & inside if well else found - inside
    return sorted((c.bbox().left, c.bbox().height(), c.bbox().width()) for c in found.each())


def active_widths(cell, well):
    """Channel widths of a row without its one dummy at each end."""
    row = channels(cell, well)
    return [w for _, w, _ in row[1:-1]]
