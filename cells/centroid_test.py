from mantle.layout import Cell
from mantle.matched import CentroidArray
from mantle.placer import Group
from mantle.wiring import RingedRow

NAME = "centroid_test"
VARIANTS = ("st",)
GROUPS = [Group("a", 4, 2000, "g", "vss", "d1"), Group("b", 2, 2000, "g", "vss", "d2"),
          Group("c", 2, 2000, "g", "vss", "d3")]


def build(variant="st", name=NAME):
    cell = Cell(NAME)
    array = CentroidArray("bank", "sky130_fd_pr__nfet_01v8_lvt", 0.5, GROUPS, "vss", contacts={"g": "left"})
    RingedRow(cell, array, ("vss", "d1", "d2", "d3"), 0, ("p", "vss"), left=("g", "d1"), right=("d2", "d3"))
    return cell
