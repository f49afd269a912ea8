from mantle.layout import Cell
from mantle.matched import CurrentMirror
from mantle.wiring import RingedRow

NAME = "mirror_test"
VARIANTS = ("st",)


def build(variant="st", name=NAME):
    cell = Cell(NAME)
    mirror = CurrentMirror("mirror", "sky130_fd_pr__pfet_01v8_lvt", 2, 0.5, 2, "g", "vdd", {"d": 4},
                           contacts={"g": "left"})
    RingedRow(cell, mirror, ("vdd", "g", "d"), 0, ("n", "vdd"), left=("g",), right=("d",))
    return cell
