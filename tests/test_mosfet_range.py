import importlib.util
import itertools
import json
import tomllib

import klayout.db as kdb
import pytest

from mantle.build import ROOT
from mantle.devices import Mosfet
from mantle.latchup import missed
from mantle.layout import Cell
from mantle.single import one_device, place_device
from mantle.tech import LAYERS, rule
from mantle.wiring import STRAP_MARGIN, STRAP_PITCH, levels

from geometry import Read, diffusion_lengths, dummy_ends, gate_boxes, island_lengths, region, stack_nets

spec = importlib.util.spec_from_file_location("mosfet_range_test", ROOT / "cells" / "mosfet_range_test.py")
range_cell = importlib.util.module_from_spec(spec)
spec.loader.exec_module(range_cell)

CASES = range_cell.cases()
RUNS = itertools.count()


def written(tmp_path, cell):
    path = tmp_path / f"{cell.name}-{next(RUNS)}.gds"
    cell.write(str(path))
    return Read(path, cell.name)


# EVERY CONFIGURATION, COUNTED ON ITS GDS
@pytest.mark.parametrize("case", CASES, ids=lambda c: f"{c['device']}-{c['w_um']}-{c['fingers']}-{c['shared']}")
def test_configuration_is_drawn_to_size(tmp_path, case):
    cell = Cell("probe")
    Mosfet(range_cell.MODELS[case["device"]], case["w_um"], case["l_um"], nf=case["fingers"],
           shared=case["shared"]).draw(cell)
    read = written(tmp_path, cell)
    channels = gate_boxes(read)
    assert dummy_ends(read) == (1, 1)
    active = channels[1:-1]
    assert len(active) == case["fingers"]
    assert {(g.height(), g.width()) for g in channels} == {(round(case["w_um"] * 1000), round(case["l_um"] * 1000))}
    lengths = diffusion_lengths(read)[1:-1]
    assert len(set(lengths)) == 1 and lengths[0][0] == lengths[0][1]
    if not case["shared"]:
        assert len(set(island_lengths(read)[1:-1])) == 1


def test_range_cell_holds_every_finger(tmp_path):
    read = written(tmp_path, range_cell.build())
    found = sorted((g.height(), g.width()) for g in gate_boxes(read))
    wanted = sorted((round(c["w_um"] * 1000), round(c["l_um"] * 1000))
                    for c in CASES for _ in range(c["fingers"] + 2))
    assert found == wanted


def test_range_cell_ports_are_the_schematics():
    text = (ROOT / "netlists" / "st" / "mosfet_range_test.spice").read_text()
    line = next(l for l in text.splitlines() if l.startswith(".subckt"))
    assert set(range_cell.build().ports) == set(line.split()[2:])


def test_committed_schematic_is_the_one_typed_from_the_cases_file():
    assert range_cell.SCHEMATIC.read_text() == range_cell.schematic(CASES)


def test_a_new_case_is_typed_with_its_ports_and_fingers():
    extra = {"device": "pfet", "w_um": 2.5, "l_um": 0.5, "fingers": 3, "shared": False}
    text = range_cell.schematic(CASES + [extra])
    number = len(CASES) + 1
    ports = next(line for line in text.splitlines() if line.startswith(".subckt")).split()[2:]
    assert ports[-5:] == [f"d{number}", f"g{number}", f"s{number}", "vdd", "vss"]
    lines = [line for line in text.splitlines() if line.startswith(f"XM{number}_")]
    assert lines == [f"XM{number}_{k} d{number} g{number} s{number} vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5"
                     for k in (1, 2, 3)]


def test_rows_out_of_the_rings_reach_get_tap_columns():
    wide = [case for case in CASES if case["w_um"] >= 30]
    assert len(wide) == 2
    for case in wide:
        device = Mosfet(range_cell.MODELS[case["device"]], case["w_um"], case["l_um"], nf=case["fingers"],
                        shared=case["shared"])
        assert len(device.row.taps) == 2 and missed(device.plan(), device.row.ring_sides) is None


# PORTS OF THE SCHEMATIC AND THE LAYOUT, FOR CASES OF ONE KIND OF DEVICE AND OF BOTH
ONE_KIND = {
    "pfet": [{"device": "pfet", "w_um": 0.42, "l_um": 0.5, "fingers": 2, "shared": True},
             {"device": "pfet", "w_um": 1.68, "l_um": 0.5, "fingers": 3, "shared": False}],
    "nfet": [{"device": "nfet", "w_um": 0.6, "l_um": 0.5, "fingers": 3, "shared": False},
             {"device": "nfet", "w_um": 0.75, "l_um": 0.35, "fingers": 2, "shared": True}],
}
NEW_CASE = {"device": "pfet", "w_um": 2.5, "l_um": 0.5, "fingers": 3, "shared": False}


def subckt_ports(text):
    return next(line for line in text.splitlines() if line.startswith(".subckt")).split()[2:]


def labelled_ports(read):
    """Every label of the top cell that lies on a drawn shape of its own metal, as (name, metal)."""
    found = []
    for metal in ("li1", "met1", "met2", "met3"):
        index = read.layout.find_layer(*LAYERS[f"{metal}.label"])
        if index is None:
            continue
        shapes = region(read, metal)
        for shape in read.top.shapes(index).each():
            if not shape.is_text():
                continue
            at = kdb.Region(kdb.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            if not shapes.interacting(at).is_empty():
                found.append((shape.text.string, metal))
    return found


def ring_nets(read):
    """Names of the nets that hold tap, through contacts and metal up to met1 ("" when unlabelled)."""
    stack = ["tap", "licon", "li1", "mcon", "met1"]
    l2n, made = stack_nets(read.layout, read.top, stack, labelled=("li1", "met1"))
    circuit = l2n.netlist().circuit_by_name(read.top.name)
    return {net.name or "" for net in circuit.each_net() if not l2n.shapes_of_net(net, made["tap"]).is_empty()}


@pytest.mark.parametrize("kind", ["pfet", "nfet", "both with a new case"])
def test_layout_labels_exactly_the_schematics_ports(tmp_path, kind):
    found = ONE_KIND[kind] if kind in ONE_KIND else CASES + [NEW_CASE]
    path = tmp_path / "cases.json"
    path.write_text(json.dumps({"devices": found}))
    found = range_cell.cases(path)
    wanted = subckt_ports(range_cell.schematic(found, path))
    cell = range_cell.draw(found)
    read = written(tmp_path, cell)
    labels = labelled_ports(read)
    assert sorted(name for name, _ in labels) == sorted(wanted)
    assert list(cell.ports) == wanted
    supplies = {"vdd", "vss"} & set(wanted)
    assert supplies == {range_cell.BODY[case["device"]][1] for case in found}
    assert ring_nets(read) == supplies


def test_range_cells_port_order_is_left_to_its_schematic():
    # signoff judges an analog cell's port order only against a ports list of its [[cell]], so with none the
    # typed schematic decides it, and a new case in the cases file needs no edit of the cells files
    assert tomllib.loads((ROOT / "signoff" / "ulvro.limits.toml").read_text())["kind"] == "analog"
    for variant in ("st", "stb"):
        data = tomllib.loads((ROOT / "signoff" / f"ulvro-{variant}.cells.toml").read_text())
        assert [entry for entry in data.get("cell", []) if entry["name"] == range_cell.NAME and "ports" in entry] == []
    assert range_cell.NAME in tomllib.loads((ROOT / "signoff" / "ulvro-st.cells.toml").read_text())["library"]["cells"]


# THE CASES FILE
@pytest.mark.parametrize("text, words", [
    (None, "cannot read"),
    ("{", "cannot read"),
    ('{"devices": []}', "one configuration or more"),
    ('{"devices": [{"device": "nfet", "w_um": 1, "l_um": 0.5, "fingers": 2}]}', "exactly the keys"),
    ('{"devices": [{"device": "nfet", "w_um": "1", "l_um": 0.5, "fingers": 2, "shared": true}]}', "w_um"),
    ('{"devices": [{"device": "nfet", "w_um": 1, "l_um": 0.5, "fingers": 2, "shared": 1}]}', "shared"),
    ('{"devices": [{"device": "nokit", "w_um": 1, "l_um": 0.5, "fingers": 2, "shared": true}]}', "nokit"),
])
def test_garbled_cases_file_fails(tmp_path, text, words):
    path = tmp_path / "cases.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=words):
        range_cell.cases(path)


# STRAPS OF A SINGLE DEVICE AT EVERY NARROW WIDTH
def test_two_straps_fit_across_at_the_threshold_and_not_one_step_under():
    least = 2 * STRAP_MARGIN + STRAP_PITCH
    for w, across in ((least, True), (least - 5, False)):
        row = Mosfet(range_cell.MODELS["nfet"], w / 1000, 0.5).plan()
        at = levels(row, ("d", "s"), below=2)
        inside = all(row.diff.y1 < y < row.diff.y2 for y in at.values())
        assert inside == across
        assert abs(at["d"] - at["s"]) >= STRAP_PITCH


@pytest.mark.parametrize("model, supply, ring", [("sky130_fd_pr__nfet_01v8_lvt", "vss", "p"),
                                                 ("sky130_fd_pr__pfet_01v8_lvt", "vdd", "n")])
def test_narrow_single_devices_keep_metal_spacing(model, supply, ring):
    for w in range(420, 905, 5):
        cell = one_device("probe", model, supply, ring, w=w / 1000, nf=2)
        for layer, space in (("met1", "m1.2"), ("met2", "m2.2")):
            assert region(cell, layer).space_check(rule(space)).is_empty(), f"{layer} at W {w} nm"


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_straps_of_a_narrow_device_leave_on_the_side_away_from_its_gate(side):
    cell = Cell("probe")
    device = Mosfet("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.5, gate_side=side, source="vss")
    placed = place_device(cell, device, "p", "vss")
    gate_above = placed.gate.y1 > placed.row.diff.y2
    for strap in (placed.drain, placed.source):
        assert (strap.y2 < placed.row.diff.y1) == gate_above
    assert region(cell, "met1").space_check(rule("m1.2")).is_empty()


def test_dummies_off_the_source_are_refused_by_a_placed_device():
    device = Mosfet("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.5, source="s", supply="vss")
    with pytest.raises(ValueError, match="would float"):
        place_device(Cell("probe"), device, "p", "vss")
