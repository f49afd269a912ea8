import copy
import json
import re
from collections import Counter
from fractions import Fraction

import pytest

from mantle.build import ROOT, load
from mantle.tech import GRID, LAYERS, rule
from ulvro.netlists import tile as typed_tile
from ulvro.sizes import Sizes, load as load_sizes, path_of
from ulvro.stage import MODEL
from ulvro.tile import DEVICES, fingers, order

from geometry import Read, active, channels, region, transistors
from test_sizes import EIGHTH

tile = load(ROOT / "cells" / "stb_tile.py")

PORTS = ("o", "onext", "x", "xnext", "y", "ynext", "vdd", "vss")
SCHEMATIC = ROOT / "netlists" / "stb" / "stb_tile.spice"
LATCH_UP = 15000  # LU.2.1 in Magic's deck, n diffusion to the p+ tap of its well
LINE = re.compile(r"XM([NP]\d)_(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) W=(\S+) L=(\S+)$")
CASES = ["committed"] + [f"stb_tile_{name}" for name in ("probe", "short", "narrow", "unequal", "odd")]


def committed():
    return load_sizes("stb")


def sizes_with(edit):
    data = json.loads(path_of("stb").read_text())
    edit(data)
    return Sizes(data, "case.json")


def with_counts(kind, counts):
    """The committed sizes with one row's finger counts replaced, one unit each."""
    def edit(data):
        for name, number in zip(DEVICES[kind], counts):
            data[kind][name].update(units=1, fingers_per_unit=number)
    return sizes_with(edit)


def centroids(names):
    positions = {}
    for index, name in enumerate(names):
        positions.setdefault(name, []).append(index)
    return {name: Fraction(sum(found), len(found)) for name, found in positions.items()}


@pytest.fixture(scope="module")
def drawn():
    return tile.build("stb")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("stb_tile") / "stb_tile.gds"
    tile.build("stb").write(str(path))
    return Read(path, "stb_tile")


@pytest.fixture(params=["drawn", "written"])
def cell(request):
    return request.getfixturevalue(request.param)


# FINGER ORDER
# Rows of equal fingers: the committed N row, and both rows of the sizes committed before the window study,
# whose P row had two 1.68 um fingers to a unit. The committed P row is one finger of each device.
EQUAL_ROWS = [("committed", "n", "n2"), ("stb_tile_eight_1p68", "n", "n2"), ("stb_tile_eight_1p68", "p", "p2")]


@pytest.mark.parametrize("case, kind, end", EQUAL_ROWS)
def test_row_of_equal_fingers_keeps_its_stage_k_device_at_both_ends(case, kind, end):
    devices = case_sizes(case).devices
    row = order(devices, kind)
    count = devices[end].fingers // 2
    assert row[:count] == row[-count:] == [end] * count
    assert end not in row[count:-count]


@pytest.mark.parametrize("case, kind, end", EQUAL_ROWS)
def test_every_device_of_a_row_of_equal_fingers_is_on_the_row_centre(case, kind, end):
    row = order(case_sizes(case).devices, kind)
    assert set(centroids(row).values()) == {Fraction(len(row) - 1, 2)}


@pytest.mark.parametrize("case, kind, end", EQUAL_ROWS)
def test_row_of_equal_fingers_breaks_only_beside_its_stage_k_device(case, kind, end):
    row = fingers(case_sizes(case).devices, kind)
    breaks = [index for index in range(1, len(row)) if row[index - 1].right != row[index].left or row[index].split]
    assert [row[index - 1].group for index in breaks] == [end, f"{kind}{'1' if kind == 'p' else '0'}"]


def test_committed_p_row_holds_one_finger_of_each_device():
    assert sorted(order(committed().devices, "p")) == ["p0", "p1", "p2"]


@pytest.mark.parametrize("counts", [(4, 2, 2), (8, 4, 2), (4, 2, 6), (16, 8, 8), (15, 8, 8), (14, 7, 8),
                                    (16, 8, 7), (18, 9, 8)])
def test_counts_with_one_odd_device_at_most_are_centred(counts):
    row = order(with_counts("n", counts).devices, "n")
    assert [row.count(name) for name in DEVICES["n"]] == list(counts)
    assert set(centroids(row).values()) == {Fraction(len(row) - 1, 2)}


# FINGERS AND DUMMIES
@pytest.mark.parametrize("kind, supply", [("n", "vdd"), ("p", "vss")])
def test_row_ends_on_dummies_tied_to_its_supply(kind, supply):
    row = fingers(committed().devices, kind)
    for end in (row[0], row[-1]):
        assert end.dummy
        assert (end.gate, end.left, end.right) == (supply, supply, supply)
    assert not any(finger.dummy for finger in row[1:-1])


@pytest.mark.parametrize("kind", ["n", "p"])
def test_every_active_finger_is_gated_by_o(kind):
    row = fingers(committed().devices, kind)
    assert {finger.gate for finger in row if not finger.dummy} == {"o"}


@pytest.mark.parametrize("kind", ["n", "p"])
def test_active_fingers_sit_between_their_own_nets(kind):
    for finger in fingers(committed().devices, kind)[1:-1]:
        assert {finger.left, finger.right} == set(DEVICES[kind][finger.group][1:])


@pytest.mark.parametrize("kind", ["n", "p"])
def test_shared_diffusions_carry_one_net(kind):
    row = fingers(committed().devices, kind)
    for before, after in zip(row, row[1:]):
        if not after.split:
            assert after.left == before.right


# DRAWN CHANNELS
@pytest.mark.parametrize("kind, well", [("n", False), ("p", True)])
def test_drawn_rows_follow_the_sizes_file(cell, kind, well):
    sizes = committed()
    devices = [sizes.devices[name] for name in DEVICES[kind]]
    row = channels(cell, well)
    assert len(row) == sum(device.fingers for device in devices) + 2  # a dummy at each end
    assert {width for _, width, _ in row} == {device.finger for device in devices}
    assert {length for _, _, length in row} == {sizes.l}


# WELLS
def test_p_row_well_keeps_nwell_7_from_the_dnwell(cell):
    dnwell = region(cell, "dnwell")
    well = region(cell, "nwell").not_interacting(dnwell)
    assert dnwell.count() == 1
    assert well.count() == 1
    assert well.separation_check(dnwell, rule("nwell.7")).is_empty()


def test_tub_n_diffusion_is_near_its_p_tap(cell):
    dnwell, nwell = region(cell, "dnwell"), region(cell, "nwell")
    diffusion = (region(cell, "diff") & dnwell) - nwell
    tap = (region(cell, "tap") & dnwell) - nwell

    # sized() keeps right-angled corners, which gives the square distance that Magic measures
    reach = tap.sized(LATCH_UP)
    assert not diffusion.is_empty()
    assert (diffusion - reach).is_empty()


def farthest_from_the_tap(cell):
    """The greatest square distance in nm from an n diffusion of the tub to its p+ tap, to a grid step."""
    dnwell, nwell = region(cell, "dnwell"), region(cell, "nwell")
    diffusion = (region(cell, "diff") & dnwell) - nwell
    tap = (region(cell, "tap") & dnwell) - nwell
    low, high = 0, LATCH_UP // GRID
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if (diffusion - tap.sized(middle * GRID)).is_empty() else (middle, high)
    return high * GRID


def two_long_fingers(data):
    for name in DEVICES["n"]:
        data["n"][name].update(fingers_per_unit=2, finger_um=67)


@pytest.mark.parametrize("case, farthest", [("committed", 2715), ("stb_tile_eight_1p68", 9435),
                                            (two_long_fingers, 4990)])
def test_farthest_n_diffusion_from_the_tap(case, farthest):
    """Eight 3.305 um fingers per N unit (committed), eight of 16.75 um and two of 67 um all keep LU.2.1."""
    sizes = sizes_with(case) if callable(case) else case_sizes(case)
    assert farthest_from_the_tap(tile.draw(sizes)) == farthest


# SCHEMATIC
def schematic():
    return SCHEMATIC.read_text().splitlines()


def schematic_fingers(lines=None):
    found = []
    for line in schematic() if lines is None else lines:
        if line.startswith("XM"):
            match = LINE.match(line)
            assert match, line
            name, number, right, gate, left, body, model, w, l = match.groups()
            found.append(dict(device=name.lower(), number=int(number), right=right, gate=gate, left=left,
                              body=body, model=model, w=round(float(w) * 1000), l=round(float(l) * 1000)))
    return found


def test_schematic_ports_are_in_order():
    subckt = [line.split() for line in schematic() if line.startswith(".subckt")]
    assert subckt == [[".subckt", "stb_tile", *PORTS]]


def test_schematic_devices_follow_the_sizes_file():
    sizes = committed()
    lines = schematic_fingers()
    for kind, names in DEVICES.items():
        for name in names:
            own = [line for line in lines if line["device"] == name]
            assert [line["number"] for line in own] == list(range(1, sizes.devices[name].fingers + 1)), name
            assert {(line["w"], line["l"], line["model"]) for line in own} == {
                (sizes.devices[name].finger, sizes.l, MODEL[kind])}, name


def test_schematic_bodies_are_on_the_gate():
    assert all(line["body"] == line["gate"] for line in schematic_fingers())


def test_schematic_is_split_as_the_layout_is():
    sizes = committed()
    expected = [(finger.group, finger.left, finger.right)
                for kind in ("n", "p") for finger in fingers(sizes.devices, kind) if not finger.dummy]
    assert [(line["device"], line["left"], line["right"]) for line in schematic_fingers()] == expected


# OVERRIDES AND PORTS
def test_override_of_stage_7_is_refused():
    sizes = sizes_with(lambda data: data.update(overrides={"7": copy.deepcopy(EIGHTH)}))
    with pytest.raises(ValueError, match=r"case\.json: stage 7 "):
        tile.draw(sizes)


def test_ports_are_exactly_the_eight_nets(drawn):
    assert sorted(drawn.ports) == sorted(PORTS)


def test_written_ports_carry_their_labels(written):
    layout = written.layout
    labels = set()
    for info in layout.layer_infos():
        index = layout.find_layer(info)
        for shape in written.top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert labels == set(PORTS)


# TYPED SCHEMATIC AGAINST THE GDS
def case_sizes(case):
    return committed() if case == "committed" else load_sizes("stb", ROOT / "tests" / "cases" / f"{case}.sizes.json")


def written_tile(sizes, folder):
    path = folder / "stb_tile.gds"
    tile.draw(sizes).write(str(path))
    return Read(path, "stb_tile")


def schematic_channels(text):
    """The typed schematic's fingers in the form of geometry.transistors()."""
    kinds = {model: kind for kind, model in MODEL.items()}
    return Counter((kinds[line["model"]], line["gate"], tuple(sorted((line["left"], line["right"]))), line["w"],
                    line["l"]) for line in schematic_fingers(text.splitlines()))


def devices_of(found):
    """Finger count, W and L of each device, the device named by its gate and diffusion nets."""
    per_device = {}
    for (kind, gate, diffusions, w, l), count in found.items():
        per_device.setdefault((kind, gate, diffusions), Counter())[(w, l)] += count
    return per_device


def drawn_devices(written):
    return devices_of(Counter(active(transistors(written))))


def typed_devices(sizes):
    return devices_of(schematic_channels(typed_tile(sizes)))


@pytest.mark.parametrize("case", CASES)
def test_typed_schematic_holds_the_devices_drawn(case, tmp_path):
    sizes = case_sizes(case)
    typed = typed_devices(sizes)
    assert len(typed) == 6
    assert drawn_devices(written_tile(sizes, tmp_path)) == typed


def test_drawn_devices_tell_another_file_apart(tmp_path):
    drawn = drawn_devices(written_tile(committed(), tmp_path))
    for case in CASES[1:]:
        assert typed_devices(case_sizes(case)) != drawn, case


def test_a_lost_label_leaves_a_device_unnamed(tmp_path):
    written = written_tile(committed(), tmp_path)
    label = written.layout.find_layer(*LAYERS["met2.label"])
    for shape in list(written.top.shapes(label).each()):
        if shape.is_text() and shape.text_string == "xnext":
            written.top.shapes(label).erase(shape)
    drawn = drawn_devices(written)
    assert drawn != typed_devices(committed())
    assert ("n", "o", ("", "vss")) in drawn
