import klayout.db as kdb
import pytest

from mantle.build import ROOT
from mantle.spice import SpiceError
from mantle.tech import LAYERS
from mantle.wirecap import WireCapError, extremes, main, net_totals

from geometry import stack_nets

CASES = ROOT / "tests" / "cases" / "wirecap"
RING_GDS = ROOT / "build" / "gds" / "st" / "ulvro.gds"
RING_PEX = ROOT / "build" / "signoff" / "ulvro-st" / "netlists" / "ulvro.spice"
COMPARED = "o1"
WITHIN = 0.30  # a factor of 2 either way falls well outside

# KIT VALUES, from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, extract style ngspice:
# defaultareacap (aF/um^2), defaultperimeter (aF/um) and defaultsidewall (aF/um at 1 um apart, offset in um)
AREA = {"poly": 106.13, "li1": 36.99, "met1": 25.78, "met2": 17.5, "met3": 12.37}
FRINGE = {"poly": 55.27, "li1": 40.70, "met1": 40.57, "met2": 37.76, "met3": 40.99}
SIDEWALL = {"poly": (16.0, 0.0), "li1": (25.5, 0.14), "met1": (44.0, 0.25), "met2": (50.0, 0.3), "met3": (74.0, 0.4)}
NEIGHBOUR = 2000  # nm; a facing edge farther off, or behind another, is left out

WIRES = ("poly", "li1", "met1", "met2", "met3")
CONNECTED = ("poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")


# HAND CALCULATION
def wiring(path, cell_name, net_name):
    """{layer: (the net's region, every other net's region)} of the wires of one labelled net.

    Gate poly (poly over diff) belongs to the devices, so poly counts only on the field.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell_name)
    assert top is not None, f"{path} holds no cell {cell_name}"
    l2n, made = stack_nets(layout, top, CONNECTED, ("li1", "met1", "met2"))
    net = l2n.netlist().circuit_by_name(cell_name).net_by_name(net_name)
    assert net is not None, f"{path}: no label {net_name} in {cell_name}"

    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged()
    found = {}
    for layer in WIRES:
        every = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        own = l2n.shapes_of_net(net, made[layer], True).merged()
        if layer == "poly":
            every, own = every - diff, own - diff
        found[layer] = (own, every - own)
    return found


def hand_fF(found):
    """Area and fringe to substrate, and sidewall coupling to the nearest facing wires of other nets."""
    total_aF = 0.0
    for layer, (own, others) in found.items():
        total_aF += own.area() / 1e6 * AREA[layer] + own.perimeter() / 1e3 * FRINGE[layer]
        value, offset = SIDEWALL[layer]
        for pair in own.separation_check(others, NEIGHBOUR, False, kdb.Metrics.Projection).each():
            facing = min(pair.first.length(), pair.second.length()) / 1e3
            total_aF += facing * value / (pair.distance() / 1e3 + offset)
    return total_aF / 1e3


def agrees(hand, extracted):
    return abs(hand / extracted - 1.0) <= WITHIN


def drawn(tmp_path, boxes, label):
    """A one-cell GDS of met1 boxes in um, with a met1 label (text, x, y)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for box in boxes:
        cell.shapes(layout.layer(*LAYERS["met1"])).insert(kdb.DBox(*box))
    text, x, y = label
    cell.shapes(layout.layer(*LAYERS["met1.label"])).insert(kdb.DText(text, x, y))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


def test_hand_sum_of_one_met1_strip(tmp_path):
    found = wiring(drawn(tmp_path, [(0, 0, 10, 0.14)], ("a", 5, 0.07)), "probe", "a")
    assert hand_fF(found) == pytest.approx((10 * 0.14 * 25.78 + 20.28 * 40.57) / 1e3, rel=1e-9)


def test_hand_sum_couples_a_facing_strip_of_another_net(tmp_path):
    boxes = [(0, 0, 10, 0.14), (0, 0.64, 10, 0.78), (0, 3, 10, 3.14)]  # 0.5 um apart, then out of reach
    found = wiring(drawn(tmp_path, boxes, ("a", 5, 0.07)), "probe", "a")
    alone = (10 * 0.14 * 25.78 + 20.28 * 40.57) / 1e3
    assert hand_fF(found) == pytest.approx(alone + 10 * 44.0 / (0.5 + 0.25) / 1e3, rel=1e-9)


def test_unlabelled_net_fails(tmp_path):
    with pytest.raises(AssertionError, match="no label b"):
        wiring(drawn(tmp_path, [(0, 0, 10, 0.14)], ("a", 5, 0.07)), "probe", "b")


@pytest.mark.parametrize("ratio, within", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_agreement_at_and_just_past_the_limit(ratio, within):
    assert agrees(ratio * 50.0, 50.0) is within


# RING NET AGAINST THE EXTRACTED NETLIST
def test_ring_net_against_the_hand_calculation():
    assert RING_GDS.exists(), f"{RING_GDS} is missing: run make"
    assert RING_PEX.exists(), f"{RING_PEX} is missing: run signoff run signoff/ulvro.toml -D variant=st"
    assert RING_PEX.stat().st_mtime >= RING_GDS.stat().st_mtime, f"{RING_PEX} is older than {RING_GDS}"
    extracted = net_totals(RING_PEX)[COMPARED]
    hand = hand_fF(wiring(RING_GDS, "ulvro", COMPARED))
    print(f"{COMPARED}: extracted {extracted:.2f} fF, hand {hand:.2f} fF")
    assert agrees(hand, extracted), f"{COMPARED}: hand {hand:.2f} fF against extracted {extracted:.2f} fF"
    assert not agrees(hand, 2 * extracted) and not agrees(hand, extracted / 2)


# NETLIST READER
def test_totals_against_hand_sums():
    totals = net_totals(CASES / "totals.spice")
    assert totals["a"] == pytest.approx(1 + 2000 + 0.006 + 9, rel=1e-12)
    assert totals["b"] == pytest.approx(1 + 3e6 + 0.006 + 10, rel=1e-12)
    assert totals["c"] == pytest.approx(2000 + 3e6 + 9 + 10, rel=1e-12)
    assert totals["d"] == pytest.approx(4e9 + 8e18, rel=1e-12)
    assert totals["e"] == pytest.approx(4e9 + 5e12, rel=1e-12)
    assert totals["g"] == pytest.approx(5e12 + 7e21, rel=1e-12)
    assert totals["h"] == pytest.approx(7e21 + 8e18, rel=1e-12)
    assert set(totals) == {"a", "b", "c", "d", "e", "g", "h"}


def test_extremes_in_either_order():
    totals = {"a": 1.5, "b": 3.25, "c": 2.0}
    assert extremes(totals, ["a", "b"]) == (("a", 1.5), ("b", 3.25))
    assert extremes(totals, ["b", "a"]) == (("a", 1.5), ("b", 3.25))
    assert extremes(totals, ["c", "b", "a"]) == (("a", 1.5), ("b", 3.25))


def test_extremes_of_an_absent_net_is_an_error():
    with pytest.raises(WireCapError, match="zz"):
        extremes({"a": 1.5, "b": 3.25}, ["a", "zz"])


@pytest.mark.parametrize(
    "name, says",
    [
        ("none.spice", "none.spice: no such file"),
        ("novalue.spice", "novalue.spice:3: capacitor C1 has no value"),
        ("badsuffix.spice", "badsuffix.spice:3: .*'1.2q'"),
        ("nosubckt.spice", "nosubckt.spice: no .subckt line"),
        ("empty.spice", "empty.spice: no .subckt line in 0 statements"),
    ],
)
def test_unreadable_netlist_is_an_error(name, says):
    with pytest.raises(SpiceError, match=says):
        net_totals(CASES / name)


def test_every_statement_of_the_extracted_netlist_is_read():
    totals = net_totals(CASES / "magic.spice")
    assert totals == pytest.approx(
        {"o1": 1e-6 + 9.7679, "o2": 1e-6 + 19.8918, "vdd": 9.7679 + 10.6953, "vss": 19.8918 + 0.25, "x1": 10.6953,
         "x2": 0.25},
        rel=1e-12,
    )


@pytest.mark.parametrize(
    "name, says",
    [
        ("junk.spice", "junk.spice:4: not a statement that Magic's extraction writes: '#@! garbled'"),
        ("twovalues.spice", "twovalues.spice:3: capacitor C1 has '0.5f' after its value"),
        ("multiplier.spice", "multiplier.spice:3: capacitor C1 has 'm=4' after its value"),
        ("negative.spice", "negative.spice:4: capacitor Cw1 has the value '-0.25f', and only a positive one"),
        ("zero.spice", "zero.spice:3: capacitor Cw0 has the value '0', and only a positive one"),
        ("option.spice", "option.spice:2: not a statement that Magic's extraction writes: '.option scale=1e-6'"),
        ("outside.spice", "outside.spice:5: Cw1 lies outside the .subckt"),
        ("twocells.spice", "twocells.spice:5: a second .subckt"),
        ("noends.spice", "noends.spice: .subckt noends has no .ends"),
        ("resistor.spice", "resistor.spice:4: resistor Rfloat0 has '1e15' after its value"),
        ("instance.spice", "instance.spice:3: instance X0 has 'garbled' where Magic writes a parameter"),
    ],
)
def test_statement_that_magic_does_not_write_is_an_error(name, says):
    with pytest.raises(WireCapError, match=says):
        net_totals(CASES / name)


# COMMAND
def test_command_prints_totals_and_extremes(capsys):
    assert main([str(CASES / "totals.spice"), "b", "a", "c"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "b: 3000011.01 fF",
        "a: 2010.01 fF",
        "c: 3002019.00 fF",
        "least: a 2010.01 fF",
        "greatest: c 3002019.00 fF",
    ]


def test_command_error_exits_2(capsys):
    assert main([str(CASES / "novalue.spice"), "a"]) == 2
    assert "novalue.spice:3" in capsys.readouterr().err
    assert main([str(CASES / "totals.spice"), "zz"]) == 2
    assert main([str(CASES / "totals.spice")]) == 2
    assert main(["--estimate", str(CASES / "totals.spice"), "a"]) == 2


@pytest.mark.parametrize("name, line", [("junk.spice", 4), ("twovalues.spice", 3), ("multiplier.spice", 3),
                                        ("negative.spice", 4)])
def test_command_refuses_a_statement_with_its_line_and_sums_nothing(capsys, name, line):
    assert main([str(CASES / name), "o1", "o2"]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"error: {CASES / name}:{line}: ")


def test_command_help(capsys):
    assert main(["--help"]) == 0
    assert capsys.readouterr().out.startswith("usage: python -m mantle.wirecap")
