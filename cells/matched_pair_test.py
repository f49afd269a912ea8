from mantle.layout import Cell
from mantle.matched import MatchedPair
from mantle.wiring import RingedRow

NAME = "matched_pair_test"
VARIANTS = ("st",)


def build(variant="st", name=NAME):
    cell = Cell(NAME)
    pair = MatchedPair("pair", "sky130_fd_pr__nfet_01v8_lvt", 2, 0.5, 4, ("g1", "s", "d1"), ("g2", "s", "d2"),
                       "vss", sides={"g1": "top", "g2": "bottom"}, contacts={"g1": "left", "g2": "right"})
    RingedRow(cell, pair, ("vss", "s", "d1", "d2"), 0, ("p", "vss"), left=("g1", "d1"), right=("g2", "d2", "s"))
    return cell
