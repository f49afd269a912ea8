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
