import klayout.db as kdb

from cells import st_stage
from mantle.layout import Box, Cell
from mantle.route import Router, RouteError, TrackGrid
from mantle.tech import GRID, rule, spacing, track_pitch, width
from ulvro.sizes import load
from ulvro.stage import STAGE, stage_cells

NAME = "ulvro"
VARIANTS = ("st",)
STRAP = 1000  # supply strap width, well under the huge-metal width
MARGIN = 5000  # routing area beyond the stages


class Stage:
    """One drawn stage cell and the shapes that its placement in the ring is worked out from, in its own frame."""

    def __init__(self, cell):
        self.cell = cell
        self.bbox = cell.bbox()
        metal = cell.shapes_on("met1")
        self.ring = {}  # the whole guard ring of each supply, found from the port on its outer segment
        for net in ("vdd", "vss"):
            found = metal.interacting(kdb.Region(kdb.Box(*cell.ports[net][1].as_list()))).bbox()
            self.ring[net] = Box(found.left, found.bottom, found.right, found.top)
        columns = [cell.ports[net][1] for net in ("in", "out")]
        ring = self.ring["vdd"].union(self.ring["vss"])
        beside = [kdb.Box(self.bbox.x1, self.bbox.y1, ring.x1, self.bbox.y2),
                  kdb.Box(ring.x2, self.bbox.y1, self.bbox.x2, self.bbox.y2)]
        others = kdb.Region()
        for polygon in metal.each():
            box = polygon.bbox()
            if any(box == kdb.Box(*column.as_list()) for column in columns):
                continue
            if any(box.overlaps(side) for side in beside):
                others.insert(polygon)
        self.beside_top = others.bbox().top  # highest met1 beside the rings other than the in and out columns
        nwell = cell.shapes_on("nwell").bbox()
        self.well_margin = (nwell.left - self.bbox.x1, self.bbox.x2 - nwell.right)
        self.well_top = nwell.top


def names(variant):
    load(variant)  # a sizes file that cannot be read stops the ring as it stops the stage
    return [NAME]


warnings = st_stage.warnings  # the ring reads the stage's sizes file


def build(variant="st", name=NAME):
    if name != NAME:
        raise ValueError(f"{name} is not drawn by cells/ulvro.py")
    return draw(load(variant))


def stage_of(sizes, number):
    return f"{STAGE}_{number}" if number in sizes.overrides else STAGE


def draw(sizes):
    drawn = {name: Stage(st_stage.draw(sizes, name)) for name in stage_cells(sizes)}
    count = sizes.stages
    upper = list(range(1, (count + 1) // 2 + 1))  # left to right, P side down
    lower = list(range(count, upper[-1], -1))  # left to right, stage 13 first, P side up
    first, last = upper[-1] + 1, count
    stage = {k: drawn[stage_of(sizes, k)] for k in range(1, count + 1)}
    top = max(found.ring["vdd"].y2 for found in drawn.values())  # P rings aligned on their outer edge
    well_over = max(found.well_top - found.ring["vdd"].y2 for found in drawn.values())
    pitch = track_pitch("met1")
    half = width("met1") // 2

    # UPPER ROW, MIRRORED ABOUT X, P RINGS FACING THE LOWER ROW
    x = {upper[0]: 0}
    for k in upper[1:]:
        left, right = stage[k - 1], stage[k]
        gap = max(spacing("met2"), rule("nwell.2a") - left.well_margin[1] - right.well_margin[0])
        x[k] = x[k - 1] + left.bbox.x2 + gap - right.bbox.x1

    # LOWER ROW, MIRRORED ABOUT Y, ITS ENDS UNDER THE UPPER ROW'S ENDS SO THAT THE TURNS RUN STRAIGHT
    ends = {first: x[upper[-1]] + stage[upper[-1]].cell.ports["out"][1].cx + stage[first].cell.ports["in"][1].cx,
            last: x[1] + stage[1].cell.ports["in"][1].cx + stage[last].cell.ports["out"][1].cx}
    for k in lower:
        x[k] = ends[first] + round((ends[last] - ends[first]) * (k - first) / (last - first) / GRID) * GRID
    for k in lower[:-1]:
        left, right = stage[k], stage[k - 1]  # mirrored, so a stage's left edge is its own bbox x2
        room = (x[k - 1] - right.bbox.x2) - (x[k] - left.bbox.x1)
        needed = max(spacing("met2"), rule("nwell.2a") - left.well_margin[0] - right.well_margin[1])
        if room < needed:
            raise RouteError(f"stages {k} and {k - 1} of the lower row are {room} nm apart, and need {needed}")

    # LINK LEVEL ABOVE THE COLUMNS BESIDE THE RINGS AND BELOW THE VDD STRAP, ROWS ONE N-WELL SPACING APART
    link = max(found.beside_top + top - found.ring["vdd"].y2 for found in drawn.values()) + spacing("met1") + half
    inner = top - min(found.cell.ports["vdd"][1].height for found in drawn.values())
    strap_low = max(inner, link + half + spacing("met1"))  # never below a ring's inner edge, nor on a link
    if strap_low > top - width("met1"):
        raise RouteError(f"no room for the ring links between the stage columns and the P rings' outer edge "
                         f"at {top}: the links need the VDD strap to start at {strap_low}")
    y_upper = 2 * top + 2 * well_over + rule("nwell.2a")
    y_upper += (-(y_upper - 2 * link)) % pitch

    def trans(k):
        shift = top - stage[k].ring["vdd"].y2
        return kdb.Trans(0, True, x[k], y_upper - shift) if k in upper else kdb.Trans(2, True, x[k], shift)

    def placed(k, box):
        return box.transformed(trans(k))

    # ROUTING GRID
    extent = [placed(k, stage[k].bbox) for k in x]
    area = Box(min(b.x1 for b in extent), min(b.y1 for b in extent), max(b.x2 for b in extent),
               max(b.y2 for b in extent)).grown(MARGIN)
    grid = TrackGrid(area, (area.x1, link))

    # STAGES
    cell = Cell(NAME)
    router = Router(cell, grid)
    pins = {}
    for k in range(1, count + 1):
        nets = {"in": f"o{count if k == 1 else k - 1}", "out": f"o{k}", "vdd": "vdd", "vss": "vss"}
        pins[k] = router.instance(stage[k].cell, trans(k), nets, f"stage {k}")

    # RING NETS BETWEEN NEIGHBOURS
    ports = {}
    for row, level in ((upper, y_upper - link), (lower, link)):
        track = grid.index("met1", level)
        for left, right in zip(row, row[1:]):
            driver, receiver = (left, right) if row is upper else (right, left)
            pair = [pins[driver]["out"], pins[receiver]["in"]]
            ports[f"o{driver}"] = router.join(f"o{driver}", "met1", track, pair)

    # THE TWO TURNS, STRAIGHT ACROSS THE CHANNEL
    middle = grid.index("met1", link) + (y_upper - 2 * link) // pitch // 2
    for driver, receiver in ((upper[-1], first), (last, upper[0])):
        net = f"o{driver}"
        wire = router.join(net, "met1", middle, [pins[driver]["out"], pins[receiver]["in"]])
        column = pins[driver]["out"][1]
        ports[net] = Box(column.x1, wire.y1 - half, column.x2, wire.y2 + half)

    # VDD STRAP OVER BOTH ROWS OF P RINGS
    rings = [placed(k, stage[k].ring["vdd"]) for k in x]
    vdd = router.strap("vdd", "met1", Box(min(r.x1 for r in rings), strap_low,
                                          max(r.x2 for r in rings), y_upper - strap_low))

    # VSS STRAPS OUTSIDE THE N RINGS, JOINED BY A BAR AT THE LEFT
    bar_x = min(b.x1 for b in extent) - spacing("met1")
    strap_x = max(placed(k, stage[k].ring["vss"]).x2 for k in x)
    straps = {}
    for row, outward in ((upper, 1), (lower, -1)):
        segments = [placed(k, stage[k].cell.ports["vss"][1]) for k in row]
        edge = max(b.y2 for b in segments) if outward > 0 else min(b.y1 for b in segments)
        straps[outward] = router.strap("vss", "met1", Box(bar_x - STRAP, edge, strap_x, edge + outward * STRAP))
        for k, segment in zip(row, segments):
            reach = segment.y2 if outward > 0 else segment.y1  # a shorter stage's ring edge, short of the strap
            if reach != edge:
                ring = placed(k, stage[k].ring["vss"])
                router.strap("vss", "met1", Box(ring.x1, reach, ring.x1 + STRAP, edge))
    bar = router.strap("vss", "met1", Box(bar_x - STRAP, straps[-1].y1, bar_x, straps[1].y2))

    # PORTS, IN THE SCHEMATIC'S ORDER
    router.port("vdd", "met1", Box(vdd.x1, vdd.y1, vdd.x1 + vdd.height, vdd.y2))
    router.port("vss", "met1", Box(bar.x1, bar.y1, bar.x2, bar.y1 + bar.width))
    for k in range(1, count + 1):
        router.port(f"o{k}", "met1", ports[f"o{k}"])
    return cell
