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


def gate_boxes(cell):
    """Every channel's box, left to right."""
    return sorted((c.bbox() for c in gates(cell).each()), key=lambda box: (box.left, box.bottom))


def diffusion_lengths(cell):
    """(left, right) diffusion of every channel, from its gate edge to the next gate or the island end."""
    found = []
    islands = [island.bbox() for island in region(cell, "diff").each()]
    every = gate_boxes(cell)
    for gate in every:
        island = next(i for i in islands if i.contains(gate.p1) and i.contains(gate.p2))
        inside = [g for g in every if island.contains(g.p1) and g.bottom == gate.bottom]
        left = max([g.right for g in inside if g.right <= gate.left] + [island.left])
        right = min([g.left for g in inside if g.left >= gate.right] + [island.right])
        found.append((gate.left - left, right - gate.right))
    return found


def island_lengths(cell):
    """Length of the island under every channel."""
    islands = [island.bbox() for island in region(cell, "diff").each()]
    return [next(i.width() for i in islands if i.contains(g.p1) and i.contains(g.p2)) for g in gate_boxes(cell)]


def tied(cell):
    """For every channel, whether its poly reaches a diffusion contact over li1, as a dummy's does."""
    poly, licon, li = region(cell, "poly"), region(cell, "licon"), region(cell, "li1")
    diff = region(cell, "diff")
    on_diff = licon & diff
    found = []
    for gate in gate_boxes(cell):
        own = poly.interacting(kdb.Region(gate))
        contacts = licon.interacting(own) - diff
        found.append(not li.interacting(contacts).interacting(on_diff).is_empty())
    return found


def dummy_ends(cell):
    """Tied channels beyond the first and the last active one of a row: (left, right).

    A tied channel between active ones is an error.
    """
    marks = tied(cell)
    if all(marks):
        raise AssertionError("every channel of the row is tied: no active finger")
    first = marks.index(False)
    last = len(marks) - 1 - marks[::-1].index(False)
    if any(marks[first:last + 1]):
        raise AssertionError("a tied channel sits between active fingers")
    return first, len(marks) - 1 - last
