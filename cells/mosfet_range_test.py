import json

from mantle.build import ROOT
from mantle.devices import Mosfet
from mantle.layout import Box, Cell
from mantle.single import place_device
from mantle.tech import rule
from mantle.wells import RING

NAME = "mosfet_range_test"
VARIANTS = ("st",)
CASES = ROOT / "tests" / "cases" / "mosfet_range.json"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
BODY = {"nfet": ("p", "vss"), "pfet": ("n", "vdd")}  # guard ring kind and net
KEYS = {"device": str, "w_um": (int, float), "l_um": (int, float), "fingers": int, "shared": bool}
GAP = rule("nwell.2a") + 2 * rule("difftap.10")  # ring to ring, enough for two n-wells apart
BUS = RING  # supply bus width
BUS_GAP = rule("m1.2")  # bus to the rings that it does not join


def cases(path=CASES):
    """The fixed configurations, each checked for its keys and their types."""
    try:
        found = json.loads(path.read_text())["devices"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: cannot read a devices list ({error})") from None
    if not isinstance(found, list) or not found:
        raise ValueError(f"{path}: devices must be a list of one configuration or more")
    for number, case in enumerate(found, 1):
        if not isinstance(case, dict) or set(case) != set(KEYS):
            raise ValueError(f"{path}: device {number} must have exactly the keys {', '.join(KEYS)}")
        for key, kind in KEYS.items():
            if isinstance(case[key], bool) != (kind is bool) or not isinstance(case[key], kind):
                raise ValueError(f"{path}: device {number} {key} is {case[key]!r}, not a {key} value")
        if case["device"] not in MODELS:
            raise ValueError(f"{path}: device {number} is {case['device']!r}, neither nfet nor pfet")
    return found


def build(variant="st", name=NAME):
    return draw(cases())


def draw(found):
    cell = Cell(NAME)
    rings = {"vss": [], "vdd": []}
    x = 0
    for number, case in enumerate(found, 1):
        device = Mosfet(MODELS[case["device"]], case["w_um"], case["l_um"], nf=case["fingers"],
                        shared=case["shared"], source=f"s{number}", drain=f"d{number}", gate=f"g{number}")
        kind, body = BODY[case["device"]]
        placed = place_device(cell, device, kind, body, x, 0)
        rings[body].append(placed.ring)
        cell.port(f"d{number}", "met2", placed.drain)
        cell.port(f"g{number}", "met1", placed.gate)
        cell.port(f"s{number}", "met2", placed.source)
        x = placed.ring.outer.x2 + GAP

    # SUPPLY BUSES: VSS UNDER EVERY P+ RING, VDD OVER EVERY N+ RING
    top = max(ring.outer.y2 for ring in rings["vss"] + rings["vdd"])
    for net, y1 in (("vss", -BUS_GAP - BUS), ("vdd", top + BUS_GAP)):
        if not rings[net]:
            continue
        bus = cell.box("met1", Box(0, y1, x - GAP, y1 + BUS))
        for ring in rings[net]:
            segment = ring.segments["bottom" if net == "vss" else "top"]
            cell.box("met1", Box(segment.x1, min(bus.y1, segment.y1), segment.x1 + BUS, max(bus.y2, segment.y2)))
        cell.port(net, "met1", Box(bus.x1, bus.y1, bus.x1 + BUS, bus.y2))
    return cell
