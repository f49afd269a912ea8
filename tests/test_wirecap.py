import math
import pathlib

import klayout.db as kdb
import pytest

from mantle.wirecap import (
    Drawn,
    WireCapError,
    estimate,
    extremes,
    main,
    net_totals,
    read_coefficients,
    side_contributions,
    tech_path,
)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wirecap"

# KIT VALUES, extract style ngspice of sky130A.tech, in aF/um^2 and aF/um
MET1_AREA, MET1_FRINGE = 25.78, 40.57
MET2_AREA, MET2_FRINGE = 17.5, 37.76
MET2_OVER_MET1 = 133.86
POLY_AREA, POLY_FRINGE = 106.13, 55.27
LI1_AREA, LI1_FRINGE = 36.99, 40.70
NWELL_AREA = 120.0
MET1_OVER_LI1, MET2_OVER_LI1, MET1_OVER_NWELL = 114.20, 37.56, 25.78
MET1_SIDEWALL, MET1_OFFSET = 44.0, 0.25  # aF/um at 1 um apart, um
MET1_ONTO_LI1, LI1_ONTO_MET1 = 59.50, 34.70  # side overlap, an edge of the first onto the second
MET2_ONTO_MET1, MET1_ONTO_MET2 = 67.05, 48.19
MET2_ONTO_LI1, MET1_ONTO_NWELL = 46.28, 40.57
HALO = 8.0  # um

# Magic's reach of a fringe field per aF/um^2 of area or overlap value
FRINGE_MULT = 0.02


def share(value, distance):
    """Part of an edge's fringe that ends within distance um, at the reach of an area or overlap value."""
    return 2 / math.pi * math.atan(FRINGE_MULT * value * distance)


def drawn(tmp_path, shapes, labels):
    """A one-cell GDS of boxes in um: shapes as ((layer, datatype), box), labels as ((layer, datatype), x, y, text)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for spec, box in shapes:
        cell.shapes(layout.layer(*spec)).insert(kdb.DBox(*box))
    for spec, x, y, text in labels:
        cell.shapes(layout.layer(*spec)).insert(kdb.DText(text, x, y))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


# NETLIST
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
    ],
)
def test_unreadable_netlist_is_an_error(name, says):
    with pytest.raises(WireCapError, match=says):
        net_totals(CASES / name)


# TECH FILE
def test_tech_file_without_an_overlap_line_is_an_error(tmp_path):
    lines = tech_path().read_text().splitlines()
    kept = [line for line in lines if line.split()[:5] != ["defaultoverlap", "allm2", "metal2", "allm1", "metal1"]]
    assert len(kept) < len(lines)
    (tmp_path / "cut.tech").write_text("\n".join(kept) + "\n")
    with pytest.raises(WireCapError, match="defaultoverlap allm2 metal2"):
        read_coefficients(tmp_path / "cut.tech")


def test_wrong_kit_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(WireCapError, match="nokit.*no such file"):
        read_coefficients()


def test_nominal_values_are_read():
    coefficients = read_coefficients()
    assert coefficients.area["met1"] == MET1_AREA
    assert coefficients.fringe["met1"] == MET1_FRINGE
    assert coefficients.overlap[("met2", "met1")] == MET2_OVER_MET1
    assert coefficients.halo == HALO
    assert coefficients.sidewall["met1"] == (MET1_SIDEWALL, MET1_OFFSET)
    assert coefficients.sideoverlap[("met1", "li1")] == MET1_ONTO_LI1
    assert coefficients.sideoverlap[("li1", "met1")] == LI1_ONTO_MET1


@pytest.mark.parametrize(
    "words, says",
    [
        (["defaultsidewall", "allm1", "metal1"], "defaultsidewall allm1 metal1"),
        (["defaultsideoverlap", "allm2", "metal2", "allli"], "defaultsideoverlap allm2 metal2' line onto li1"),
        (["sidehalo"], "sidehalo"),
    ],
)
def test_tech_file_without_a_side_line_is_an_error(tmp_path, words, says):
    lines = tech_path().read_text().splitlines()
    kept = [line for line in lines if line.split()[: len(words)] != words]
    assert len(kept) < len(lines)
    (tmp_path / "cut.tech").write_text("\n".join(kept) + "\n")
    with pytest.raises(WireCapError, match=says):
        read_coefficients(tmp_path / "cut.tech")


@pytest.mark.parametrize("line, says", [("units lambda", "not in 'units microns'"),
                                        ("sidehalo 0", "positive distance")])
def test_tech_file_with_an_unusable_style_line_is_an_error(tmp_path, line, says):
    lines = tech_path().read_text().splitlines()
    word = line.split()[0]
    number = next(index for index, text in enumerate(lines) if text.split()[:1] == [word])
    lines[number] = f" {line}"
    (tmp_path / "changed.tech").write_text("\n".join(lines) + "\n")
    with pytest.raises(WireCapError, match=says):
        read_coefficients(tmp_path / "changed.tech")


@pytest.mark.parametrize("first", ["defaultsidewall allm1 metal1", "defaultsideoverlap allm1 metal1 allli locali"])
def test_garbled_side_value_is_an_error(tmp_path, first):
    lines = tech_path().read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if " ".join(line.split()).startswith(first))
    lines[number] = f" {first} 4x.4"
    (tmp_path / "garbled.tech").write_text("\n".join(lines) + "\n")
    with pytest.raises(WireCapError, match=f"garbled.tech:{number + 1}: value cannot be read"):
        read_coefficients(tmp_path / "garbled.tech")


# ESTIMATE
def test_met1_over_field(tmp_path):
    gds = drawn(tmp_path, [((68, 20), (0, 0, 10, 0.14))], [((68, 5), 5, 0.07, "a")])
    hand = 10 * 0.14 * MET1_AREA + 2 * (10 + 0.14) * MET1_FRINGE
    assert estimate(gds, "probe", ["a"])["a"] == pytest.approx(hand / 1000, rel=1e-9)


def test_met2_over_met1_of_another_net(tmp_path):
    shapes = [((68, 20), (0, 0, 10, 1)), ((69, 20), (4, -0.5, 6, 1.5))]
    gds = drawn(tmp_path, shapes, [((68, 5), 1, 0.5, "b"), ((69, 5), 5, 0, "a")])
    found = estimate(gds, "probe", ["a", "b"])

    # 2 um2 of the strap lies over b and 2 um2 over field
    strap = 2 * MET2_OVER_MET1 + 2 * MET2_AREA + 8 * MET2_FRINGE
    wire = 10 * MET1_AREA + 22 * MET1_FRINGE + 2 * MET2_OVER_MET1

    # each side of the strap sees 1 um of the wire out to 4 um, and the wire's two sides see 2 um of the strap
    # out to 0.5 um. The wire under the strap's sides takes their fringe from the substrate.
    sides = 2 * MET2_ONTO_MET1 * share(MET2_OVER_MET1, 4) + 4 * MET1_ONTO_MET2 * share(MET2_OVER_MET1, 0.5)
    shielded = 2 * MET2_FRINGE * share(MET2_AREA, 4)
    assert found["a"] == pytest.approx((strap + sides - shielded) / 1000, rel=1e-9)
    assert found["b"] == pytest.approx((wire + sides) / 1000, rel=1e-9)


def test_met2_over_met1_of_the_same_net(tmp_path):
    shapes = [((68, 20), (0, 0, 10, 1)), ((69, 20), (4, 0, 6, 1)), ((68, 44), (4.925, 0.425, 5.075, 0.575))]
    gds = drawn(tmp_path, shapes, [((68, 5), 1, 0.5, "a")])

    # the strap's two sides fringe onto its own wire out to 4 um, which only takes it from the substrate
    hand = 10 * MET1_AREA + 22 * MET1_FRINGE + 6 * MET2_FRINGE - 2 * MET2_FRINGE * share(MET2_AREA, 4)
    assert estimate(gds, "probe", ["a"])["a"] == pytest.approx(hand / 1000, rel=1e-9)


def test_gate_poly_is_left_out(tmp_path):
    shapes = [
        ((66, 20), (0, 0, 0.5, 10)),  # poly
        ((65, 20), (-1, 4, 1.5, 7)),  # diff, so the gate is 0.5 x 3
        ((67, 20), (0, 0, 0.5, 0.5)),  # li1 pad
        ((66, 44), (0.165, 0.165, 0.335, 0.335)),  # licon
    ]
    gds = drawn(tmp_path, shapes, [((67, 5), 0.25, 0.25, "g")])

    # two poly pieces of 0.5 x 4 and 0.5 x 3, without the edges they share with the gate. The top side of
    # the pad looks along its own poly, gate included, for the whole halo.
    hand = 3.5 * POLY_AREA + 15 * POLY_FRINGE + 2 * LI1_FRINGE - 0.5 * LI1_FRINGE * share(LI1_AREA, HALO)
    assert estimate(gds, "probe", ["g"])["g"] == pytest.approx(hand / 1000, rel=1e-9)


def test_well_takes_the_metal_above_it(tmp_path):
    shapes = [
        ((64, 20), (0, 0, 10, 10)),  # nwell
        ((65, 44), (1, 1, 2, 2)),  # n tap
        ((66, 44), (1.415, 1.415, 1.585, 1.585)),  # licon
        ((67, 20), (1, 1, 2, 2)),  # li1 on the tap
        ((68, 20), (4, 4, 8, 5)),  # met1 of another net
    ]
    gds = drawn(tmp_path, shapes, [((67, 5), 1.5, 1.5, "w"), ((68, 5), 6, 4.5, "a")])
    found = estimate(gds, "probe", ["w", "a"])

    # The pad's sides look over its own well, 1 um to the left and below, the whole halo to the right and
    # above. The sides of a look over the well too, which takes from a's substrate fringe what it gives
    # to w, because the kit's well values are the metal's substrate values.
    pad = 4 * LI1_FRINGE - LI1_FRINGE * (2 * share(LI1_AREA, 1) + 2 * share(LI1_AREA, HALO))
    looks = [(1, 4), (1, 2), (4, 5), (4, 4)]  # (length, far side of the well) of a's left, right, top, bottom
    onto_well = sum(length * MET1_ONTO_NWELL * share(MET1_OVER_NWELL, far) for length, far in looks)
    assert found["w"] == pytest.approx((100 * NWELL_AREA + pad + 4 * MET1_AREA + onto_well) / 1000, rel=1e-9)
    assert found["a"] == pytest.approx((4 * MET1_AREA + 10 * MET1_FRINGE) / 1000, rel=1e-9)


def strip(layer, y, width, net):
    """A 10 um strip along x from y, with its label."""
    return ((layer, 20), (0, y, 10, y + width)), ((layer, 5), 5, y + width / 2, net)


@pytest.mark.parametrize("gap", [0.14, 0.5, 2.0])
def test_sidewall_between_met1_strips(tmp_path, gap):
    (first, a), (second, b) = strip(68, 0, 0.14, "a"), strip(68, 0.14 + gap, 0.14, "b")
    gds = drawn(tmp_path, [first, second], [a, b])
    found = estimate(gds, "probe", ["a", "b"])

    # the facing sides couple over 10 um, and each keeps only the near part of its fringe to substrate
    own = 10 * 0.14 * MET1_AREA + 2 * 10.14 * MET1_FRINGE
    sidewall = MET1_SIDEWALL * 10 / (gap + MET1_OFFSET)
    shielded = 10 * MET1_FRINGE * (1 - share(MET1_AREA, gap))
    hand = (own + sidewall - shielded) / 1000
    assert found["a"] == pytest.approx(hand, rel=1e-9)
    assert found["b"] == pytest.approx(hand, rel=1e-9)


def test_met1_strips_beyond_the_halo_do_not_couple(tmp_path):
    (first, a), (second, b) = strip(68, 0, 0.14, "a"), strip(68, 0.14 + HALO + 0.5, 0.14, "b")
    gds = drawn(tmp_path, [first, second], [a, b])
    found = estimate(gds, "probe", ["a", "b"])
    alone = (10 * 0.14 * MET1_AREA + 2 * 10.14 * MET1_FRINGE) / 1000
    assert found == {"a": pytest.approx(alone, rel=1e-9), "b": pytest.approx(alone, rel=1e-9)}


def test_met1_side_beside_li1_of_another_net(tmp_path):
    (wire, a), (local, b) = strip(68, 0, 0.14, "a"), strip(67, 0.5, 0.17, "b")
    gds = drawn(tmp_path, [wire, local], [a, b])
    found = estimate(gds, "probe", ["a", "b"])

    # The top side of a sees b from 0.36 um to 0.53 um and b's bottom side sees a from 0.36 um to 0.5 um,
    # both at the reach of met1 over li1. The li1 below a's side takes that part of its substrate fringe.
    def between(value, near, far):
        return share(value, far) - share(value, near)

    coupling = 10 * MET1_ONTO_LI1 * between(MET1_OVER_LI1, 0.36, 0.53)
    coupling += 10 * LI1_ONTO_MET1 * between(MET1_OVER_LI1, 0.36, 0.5)
    shielded = 10 * MET1_FRINGE * between(MET1_AREA, 0.36, 0.53)
    wire_alone = 10 * 0.14 * MET1_AREA + 2 * 10.14 * MET1_FRINGE
    local_alone = 10 * 0.17 * LI1_AREA + 2 * 10.17 * LI1_FRINGE
    assert found["a"] == pytest.approx((wire_alone + coupling - shielded) / 1000, rel=1e-9)
    assert found["b"] == pytest.approx((local_alone + coupling) / 1000, rel=1e-9)


@pytest.mark.parametrize("covered", [False, True])
def test_met1_between_shields_the_fringe_of_met2_onto_li1(tmp_path, covered):
    (wire, a), (local, b) = strip(69, 0, 0.14, "a"), strip(67, 0.5, 0.17, "b")
    shapes, labels = [wire, local], [a, b]
    if covered:
        shapes.append(((68, 20), (0, 0.45, 10, 0.72)))
        labels.append(((68, 5), 5, 0.6, "c"))
    gds = drawn(tmp_path, shapes, labels)
    traced = Drawn(gds, "probe")
    parts = side_contributions(traced, {label[3]: traced.net(label[3]) for label in labels}, read_coefficients())

    open_fringe = 10 * MET2_ONTO_LI1 * (share(MET2_OVER_LI1, 0.53) - share(MET2_OVER_LI1, 0.36)) / 1000
    assert parts["a"].get(("side", "met2", "li1"), 0.0) == pytest.approx(0.0 if covered else open_fringe, abs=1e-12)


def test_angled_edge_is_an_error(tmp_path):
    gds = drawn(tmp_path, [((68, 20), (0, 0, 10, 0.14))], [((68, 5), 5, 0.07, "a")])
    layout = kdb.Layout()
    layout.read(str(gds))
    triangle = kdb.DPolygon([kdb.DPoint(0, 1), kdb.DPoint(1, 2), kdb.DPoint(2, 1)])
    layout.cell("probe").shapes(layout.layer(68, 20)).insert(triangle)
    layout.write(str(gds))
    with pytest.raises(WireCapError, match="met1 has an angled edge"):
        estimate(gds, "probe", ["a"])


def test_unlabelled_net_is_an_error(tmp_path):
    gds = drawn(tmp_path, [((68, 20), (0, 0, 10, 0.14))], [((68, 5), 5, 0.07, "a")])
    with pytest.raises(WireCapError, match="no label b"):
        estimate(gds, "probe", ["b"])


def test_label_off_its_layer_is_an_error(tmp_path):
    gds = drawn(tmp_path, [((68, 20), (0, 0, 10, 0.14))], [((68, 5), 5, 3, "a")])
    with pytest.raises(WireCapError, match="lies on no met1 shape"):
        estimate(gds, "probe", ["a"])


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


@pytest.mark.parametrize("extracted, code", [("0.9f", 0), ("2f", 1), ("0.5f", 1)])
def test_command_estimate_against_tolerance(tmp_path, capsys, extracted, code):
    gds = drawn(tmp_path, [((68, 20), (0, 0, 10, 0.14))], [((68, 5), 5, 0.07, "a")])
    netlist = tmp_path / "probe.spice"
    netlist.write_text(f"* probe\n.subckt probe a\nC0 a vss {extracted}\n.ends probe\n")
    assert main(["--estimate", str(gds), "probe", str(netlist), "a"]) == code
    assert "estimate 0.86 fF" in capsys.readouterr().out


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_command_estimate_prints_every_net_and_the_extremes(tmp_path, capsys, order):
    (first, a), (second, b) = strip(68, 0, 0.14, "a"), strip(68, 0.14 + HALO + 0.5, 0.14, "b")
    gds = drawn(tmp_path, [first, second], [a, b])
    netlist = tmp_path / "probe.spice"
    netlist.write_text("* probe\n.subckt probe a b\nC0 a vss 0.9f\nC1 b vss 0.8f\n.ends probe\n")
    assert main(["--estimate", str(gds), "probe", str(netlist)] + order) == 0

    # both strips are alone, so each estimate is 0.86 fF
    lines = {
        "a": "a: extracted 0.90 fF, estimate 0.86 fF, ratio 0.95",
        "b": "b: extracted 0.80 fF, estimate 0.86 fF, ratio 1.07",
    }
    assert capsys.readouterr().out.splitlines() == [lines[name] for name in order] + [
        "least: b 0.80 fF",
        "greatest: a 0.90 fF",
        "every estimate within 35%",
    ]


def command_case(tmp_path):
    gds = drawn(tmp_path, [((68, 20), (0, 0, 10, 0.14))], [((68, 5), 5, 0.07, "a")])
    netlist = tmp_path / "probe.spice"
    netlist.write_text("* probe\n.subckt probe a b\nC0 a vss 0.9f\nC1 b vss 0.8f\n.ends probe\n")
    return gds, netlist


@pytest.mark.parametrize(
    "change, says",
    [
        ("no layout", "none.gds: cannot be read"),
        ("unlabelled net", "no label b"),
        ("net not extracted", "no capacitor names the net c"),
    ],
)
def test_command_estimate_with_a_missing_input_exits_2(tmp_path, capsys, change, says):
    gds, netlist = command_case(tmp_path)
    nets = {"no layout": ["a"], "unlabelled net": ["a", "b"], "net not extracted": ["a", "c"]}[change]
    if change == "no layout":
        gds = tmp_path / "none.gds"
    assert main(["--estimate", str(gds), "probe", str(netlist)] + nets) == 2
    captured = capsys.readouterr()
    assert says in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("kit, says", [("nokit", "sky130A.tech: no such file"), ("garbled", "value cannot be read")])
def test_command_estimate_with_a_bad_tech_file_exits_2(tmp_path, capsys, monkeypatch, kit, says):
    gds, netlist = command_case(tmp_path)
    if kit == "garbled":
        lines = tech_path().read_text().splitlines()
        number = next(index for index, line in enumerate(lines) if line.split()[:1] == ["sidehalo"])
        lines[number] = " sidehalo eight"
        tech = tmp_path / "garbled" / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
        tech.parent.mkdir(parents=True)
        tech.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / kit))
    assert main(["--estimate", str(gds), "probe", str(netlist), "a"]) == 2
    assert says in capsys.readouterr().err
