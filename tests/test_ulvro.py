import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from mantle.build import ROOT, load
from mantle.tech import LAYERS

from geometry import stack_nets

CONDUCTORS = ["li1", "mcon", "met1", "via", "met2", "via2", "met3"]


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    """The classic ring drawn from the committed sizes, written and read back flat."""
    path = tmp_path_factory.mktemp("ring") / "ulvro.gds"
    load(ROOT / "cells" / "ulvro.py").build("st").write(str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def schematic_ports():
    text = (ROOT / "netlists" / "st" / "ulvro.spice").read_text()
    match = re.search(r"^\.subckt ulvro (.+)$", text, re.MULTILINE)
    assert match, "netlists/st/ulvro.spice has no .subckt ulvro line"
    return match.group(1).split()


def labels(cell, layer):
    found = []
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            disp = shape.text.trans.disp
            found.append((shape.text.string, kdb.Point(disp.x, disp.y)))
    return found


def nets_by_point(layout):
    """A probe for the net under a point, over metal and cuts alone, on a flat copy of the ring."""
    flat = kdb.Layout()
    flat.assign(layout)
    top = flat.top_cell()
    flat.flatten(top.cell_index(), -1, True)
    l2n, made = stack_nets(flat, top, CONDUCTORS)

    def probe(point):
        net = l2n.probe_net(made["met1"], point)
        assert net is not None, f"no met1 at {point}"
        return net.cluster_id

    return probe


def test_ports_are_counted_named_and_pinned(ring):
    top = ring.cell("ulvro")
    found = labels(top, ring.layer(*LAYERS["met1.label"]))
    assert sorted(name for name, _ in found) == sorted(schematic_ports())
    assert len(found) == 15
    pins = kdb.Region(top.shapes(ring.layer(*LAYERS["met1.pin"])))
    metal = kdb.Region(top.shapes(ring.layer(*LAYERS["met1"])))
    assert pins.count() == 15
    assert (pins - metal).is_empty(), "a pin shape lies off the top cell's met1"
    for name, at in found:
        spot = kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
        assert not pins.interacting(spot).is_empty(), f"label {name} lies on no pin shape"
    for layer in ("met2.label", "met3.label", "li1.label"):
        assert not labels(top, ring.layer(*LAYERS[layer])), f"the ring has a label on {layer}"


def test_every_port_is_on_its_net(ring):
    """Each oK joins the out column of exactly one stage to the in column of the next, once round the ring."""
    probe = nets_by_point(ring)
    top = ring.cell("ulvro")
    ports = {name: probe(at) for name, at in labels(top, ring.layer(*LAYERS["met1.label"]))}
    assert len(set(ports.values())) == 15, "two ports of the ring are on one net"
    stages = []
    for instance in top.each_inst():
        child = ring.cell(instance.cell_index)
        found = {name: probe(instance.trans * at)
                 for name, at in labels(child, ring.layer(*LAYERS["met1.label"]))}
        stages.append(found)
    assert len(stages) == 13
    names = {net: name for name, net in ports.items()}
    assert all(names.get(stage["vdd"]) == "vdd" and names.get(stage["vss"]) == "vss" for stage in stages)
    following = {}
    for stage in stages:
        out, into = names.get(stage["out"]), names.get(stage["in"])
        assert out and into, "a stage's in or out column reaches no port"
        following[into] = out
    assert sorted(following.values()) == sorted(f"o{k}" for k in range(1, 14)), "each oK must be driven once"
    assert all(following[f"o{13 if k == 1 else k - 1}"] == f"o{k}" for k in range(1, 14))


def test_two_rows_of_seven_and_six(ring):
    top = ring.cell("ulvro")
    rows = {}
    for instance in top.each_inst():
        rows.setdefault(instance.trans.disp.y, []).append(instance)
    assert sorted(len(row) for row in rows.values()) == [6, 7]


def test_router_refuses_the_output_short(tmp_path):
    """The ring half of the output_short fault alone: the product's router must refuse it, naming o8 and o7."""
    for name in ("cells", "mantle", "ulvro", "netlists"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    with open(ROOT / "tests" / "faults" / "output_short.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=patch, check=True)
    shutil.copy(ROOT / "mantle" / "route.py", tmp_path / "mantle" / "route.py")
    result = subprocess.run([sys.executable, "-m", "mantle.build", "st", "ulvro"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert re.search(r"ulvro: RouteError: o8: met1 at .* runs into a shape owned by o7", result.stderr), result.stderr
    assert not (tmp_path / "build" / "gds" / "st" / "ulvro.gds").exists()


def top_level_met1(layout):
    """{net: merged region} of the met1 that the ring's own top cell draws, the nets found through labels."""
    top = layout.cell("ulvro")
    l2n, made = stack_nets(layout, top, CONDUCTORS, ("met1",))
    circuit = l2n.netlist().circuit_by_name("ulvro")
    own = kdb.Region(top.shapes(layout.layer(*LAYERS["met1"])))
    return {name: (own & l2n.shapes_of_net(circuit.net_by_name(name), made["met1"], True)).merged()
            for name, _ in labels(top, layout.layer(*LAYERS["met1.label"]))}


def test_top_level_met1_of_the_links_turns_and_straps(ring):
    """The figures of the ring's wiring in the README, from the committed sizes."""
    found = top_level_met1(ring)
    size = {name: (region.bbox().width(), region.bbox().height()) for name, region in found.items()}
    assert all(found[f"o{k}"].count() == 1 for k in range(1, 14))
    assert {size[f"o{k}"] for k in range(1, 7)} == {(1460, 7310)}  # column to the track, then along it
    assert {size[f"o{k}"] for k in range(8, 13)} == {(4420, 7310)}
    assert size["o7"] == size["o13"] == (260, 11230)  # one straight column across the channel
    assert found["vdd"].count() == 1 and size["vdd"] == (101440, 2710)
    boxes = [shape.bbox() for shape in ring.cell("ulvro").shapes(ring.layer(*LAYERS["met1"])).each()]
    on_vss = [box for box in boxes if (kdb.Region(box) - found["vss"]).is_empty()]
    assert on_vss and {min(box.width(), box.height()) for box in on_vss} == {1000}
