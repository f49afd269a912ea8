from mantle.devices import Mosfet
from mantle.layout import Box, Cell
from mantle.single import place_device
from mantle.wells import HOLE_MARGIN, DeepNwellTub

NAME = "tub_pair_test"
VARIANTS = ("stb",)
NFET = "sky130_fd_pr__nfet_01v8_lvt"
W, L, FINGERS = 1.0, 0.5, 2


def build(variant="stb", name=NAME):
    return draw()


def draw():
    cell = Cell(NAME)
    tub = DeepNwellTub("vdd")

    # ONE NFET PER TUB, ITS BODY ON ITS OWN GATE; THE TUBS ONE STRIP APART
    placed = []
    x = 0
    for number in (1, 2):
        device = Mosfet(NFET, W, L, nf=FINGERS, dummies=1, gate_side="top", source="vss",
                        drain=f"d{number}", gate=f"g{number}")
        found = place_device(cell, device, "p", f"g{number}", x, 0)
        pad, top = found.gate, found.ring.segments["top"]
        cell.box("met1", Box(pad.x1, pad.y1, pad.x2, top.y2))
        placed.append(found)
        x = found.ring.outer.x2 + 2 * HOLE_MARGIN + tub.strip
    geometry = tub.draw(cell, [found.ring for found in placed])

    # PORTS
    for number, found in enumerate(placed, 1):
        cell.port(f"d{number}", "met2", found.drain)
        cell.port(f"g{number}", "met1", found.gate)
    first, last = placed[0].source, placed[-1].source
    cell.port("vss", "met2", Box(first.x1, first.y1, last.x2, first.y2))
    bottom = geometry.tap.segments["bottom"]
    cell.port("vdd", "met1", Box(bottom.x1, bottom.y1, bottom.x1 + bottom.height, bottom.y2))
    return cell
