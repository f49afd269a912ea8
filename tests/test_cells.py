import importlib.util

import pytest

from mantle.build import ROOT
from mantle.tech import LAYERS

from geometry import region


def build(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build("st")


def labels(cell, layer):
    index = cell.layout.find_layer(*LAYERS[layer])
    found = {}
    if index is None:
        return found
    for shape in cell.top.shapes(index).each():
        if shape.is_text():
            found[shape.text.string] = shape.text
    return found


@pytest.mark.parametrize("name, ports", [
    ("nfet_lvt_test", {"d", "g", "vss"}),
    ("pfet_lvt_test", {"d", "g", "vdd"}),
    ("st_stage", {"in", "out", "vdd", "vss"}),
])
def test_ports_are_labelled_on_metal(name, ports):
    cell = build(name)
    assert set(cell.ports) == ports
    found = {}
    for metal in ("met1", "met2"):
        found.update(labels(cell, f"{metal}.label"))
    assert set(found) == ports
    for port, (metal, box) in cell.ports.items():
        text = found[port]
        assert box.x1 <= text.x <= box.x2 and box.y1 <= text.y <= box.y2


def test_st_stage_pfets_sit_in_one_well():
    cell = build("st_stage")
    assert region(cell, "nwell").count() == 1
