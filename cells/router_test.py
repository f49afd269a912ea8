from mantle.devices import Finger, FingerRow
from mantle.layout import Box, Cell
from mantle.route import Router, TrackGrid
from mantle.tech import track_pitch, width
from mantle.wells import CLEARANCE, GuardRing
from mantle.wiring import StrappedRow, strap

NAME = "router_test"
VARIANTS = ("st",)
NFET = "sky130_fd_pr__nfet_01v8_lvt"
TRACKS = 8  # nets n1 to n8, each on one met1 and one met2 track
W_UM = 1.0
L_UM = 0.64  # a finger pitch of two met2 tracks, so that every gate pad sits under a track
PORT = 500  # length of each port box on its met1 wire
ROW_GAP = 4  # met1 tracks between the patch and a gate pad row


def gate_row(nets, side):
    """Single-finger nfets with their gates on nets and every diffusion on vss, in a dummy at each end."""
    dummy = Finger("dummy", "vss", "vss", "vss")
    fingers = [dummy] + [Finger(net, net, "vss", "vss", side) for net in nets] + [dummy]
    return StrappedRow(FingerRow(NFET, W_UM, L_UM, fingers, "vss"), ("vss",), 0)


def build(variant="st", name=NAME):
    cell = Cell(NAME)
    pitch = {metal: track_pitch(metal) for metal in ("met1", "met2")}
    nets = [f"n{k + 1}" for k in range(TRACKS)]
    rows = {"below": gate_row(nets[0::2], "top"), "above": gate_row(nets[1::2], "bottom")}
    if any(row.geometry.gates[2].cx - row.geometry.gates[1].cx != 2 * pitch["met2"] for row in rows.values()):
        raise ValueError(f"the gate pitch of router_test is not two {pitch['met2']} nm met2 tracks")

    # GRID OVER THE PATCH AND BOTH ROWS
    height = {side: row.extent.height + 2 * (CLEARANCE + GuardRing("p", "vss").width) for side, row in rows.items()}
    span = (TRACKS + 2 * ROW_GAP + 2) * pitch["met1"] + height["below"] + height["above"]
    left = PORT + 2 * pitch["met2"]
    margin = max(row.extent.width for row in rows.values())
    area = Box(-margin, 0, left + (TRACKS + 2) * pitch["met2"] + margin, span)
    first_y = height["below"] + (ROW_GAP + 1) * pitch["met1"]
    grid = TrackGrid(area, (left, first_y), layers=("met1", "met2"))
    router = Router(cell, grid)
    tracks = {metal: grid.index(metal, left if metal == "met2" else first_y) for metal in pitch}
    xs = [grid.position("met2", tracks["met2"] + k) for k in range(TRACKS)]
    ys = [grid.position("met1", tracks["met1"] + k) for k in range(TRACKS)]

    # GATE ROWS, EACH PAD ON A MET1 TRACK UNDER ITS NET'S MET2 TRACK
    pads, rings = {}, {}
    for side, row in rows.items():
        chosen = nets[0::2] if side == "below" else nets[1::2]
        pad_side = "top" if side == "below" else "bottom"
        plan = row.geometry.pads[(chosen[0], pad_side)]
        column = xs[0] if side == "below" else xs[1]
        level = ys[0] - ROW_GAP * pitch["met1"] if side == "below" else ys[-1] + ROW_GAP * pitch["met1"]
        placed = StrappedRow(row.row, ("vss",), 0, column - plan.cx, level - plan.cy)
        placed.draw(cell)
        ring = rings[side] = GuardRing("p", "vss").draw(cell, placed.extent.grown(CLEARANCE), placed.geometry.taps)
        drops = placed.drops["vss"] + [ring.segments["left"], ring.segments["right"]]
        supply = strap(cell, placed.levels["vss"], ring.outer.x1, ring.outer.x2, drops)
        owners = {box: net for (net, _), box in placed.geometry.pads.items()}
        for layer, box in placed.geometry.shapes + [("met2", supply)] + [("met1", s) for s in drops]:
            if layer in ("met1", "met2", "via"):
                router.block(layer, box, owners.get(box, "vss") if layer == "met1" else "vss")
        for segment in ring.segments.values():
            router.block("met1", segment, "vss")
        for net in chosen:
            pads[net] = placed.geometry.pads[(net, pad_side)]
        if side == "below":
            router.port("vss", "met1", Box(ring.segments["bottom"].x1, ring.segments["bottom"].y1,
                                           ring.segments["bottom"].x1 + ring.segments["bottom"].height,
                                           ring.segments["bottom"].y2))

    # EVERY TRACK OF THE PATCH USED FROM END TO END, AND ON TO ITS GATE PAD
    for k, net in enumerate(nets):
        router.wire(net, "met1", tracks["met1"] + k, left - PORT, xs[-1])
        router.wire(net, "met2", tracks["met2"] + k, min(ys[0], pads[net].cy), max(ys[-1], pads[net].cy))
        router.via(net, "met1", "met2", xs[k], pads[net].cy)

    # ONE VIA ON EVERY PATCH TRACK, EACH PAD BESIDE ITS NEIGHBOURS' WIRES
    for k, net in enumerate(nets):
        router.via(net, "met1", "met2", xs[k], ys[k])

    # BOTH RINGS JOINED ON MET2 BESIDE THE PATCH, SO THAT VSS NEVER RUNS THROUGH THE SUBSTRATE ALONE
    beside = grid.index("met2", xs[-1]) + 2
    router.join("vss", "met2", beside, [("met1", rings["below"].segments["top"]),
                                        ("met1", rings["above"].segments["bottom"])])

    # PORTS AT THE LEFT ENDS
    half = width("met1") // 2
    for k, net in enumerate(nets):
        router.port(net, "met1", Box(left - PORT - half, ys[k] - half, left - PORT - half + PORT // 2, ys[k] + half))
    return cell
