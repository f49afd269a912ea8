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


def stack_nets(layout, top, stack, labelled=()):
    """Nets of a layer stack, each layer joined to the next, named after the labels of the layers given."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    made = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in stack}
    for name in stack:
        l2n.connect(made[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(made[lower], made[upper])
    for name in labelled:
        l2n.connect(made[name], l2n.make_text_layer(layout.layer(*LAYERS[f"{name}.label"]), f"{name}.label"))
    l2n.extract_netlist()
    return l2n, made


def transistors(cell):
    """Every channel as (kind, gate, (one diffusion, the other), W, L), with nets named by the cell's labels.

    The netlist is extracted by KLayout from the drawn layers alone: diffusion, tap, poly, licon, li1, mcon,
    met1, via and met2, with a channel in the n-well taken as a pfet. An unlabelled net is named "".
    """
    layout = cell.layout
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell.top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("diff", "tap", "poly", "nwell", "licon", "li1", "mcon", "met1", "via", "met2")}
    gate = layers["poly"] & layers["diff"]
    diffusion = layers["diff"] - gate

    # DEVICES
    well = layers["nwell"]
    terminals = []
    for kind in ("p", "n"):
        channel = gate & well if kind == "p" else gate - well
        sides = diffusion & well if kind == "p" else diffusion - well
        l2n.register(sides, f"{kind}sd")
        l2n.register(channel, f"{kind}gate")
        terminals.append(sides)
        extractor = kdb.DeviceExtractorMOS3Transistor(kind)
        l2n.extract_devices(extractor, {"SD": sides, "G": channel, "P": layers["poly"]})

    # CONNECTIONS AND LABELS
    stack = ["licon", "li1", "mcon", "met1", "via", "met2"]
    for region in terminals + [layers[name] for name in ["tap", "poly"] + stack]:
        l2n.connect(region)
    for region in terminals + [layers["tap"], layers["poly"]]:
        l2n.connect(region, layers["licon"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal in ("li1", "met1", "met2"):
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*LAYERS[f"{metal}.label"]), f"{metal}.label"))
    l2n.extract_netlist()

    found = []
    for device in l2n.netlist().circuit_by_name(cell.top.name).each_device():
        source, gate_net, drain = (device.net_for_terminal(index) for index in range(3))
        names = [(net.name or "") if net else "" for net in (source, gate_net, drain)]
        found.append((device.device_class().name, names[1], tuple(sorted((names[0], names[2]))),
                      round(device.parameter("W") * 1000), round(device.parameter("L") * 1000)))
    return found


def active(found):
    """The channels of transistors() less the dummies, whose gate and both diffusions are on one net."""
    return [channel for channel in found if {channel[1], *channel[2]} != {channel[1]}]
