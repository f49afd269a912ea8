import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from mantle import build, magic
from mantle.build import ROOT
from mantle.magic import KEPT, ExportError
from mantle.tech import GRID, LAYERS

CASES = ROOT / "tests" / "cases" / "magic"


def signed_cells(variant):
    """The cells with a layout that signoff judges in a variant, so that a missing export cannot go unasked."""
    data = tomllib.loads((ROOT / "signoff" / f"ulvro-{variant}.cells.toml").read_text())
    empty = {entry["name"] for entry in data.get("cell", []) if entry.get("layout") == ""}
    return [(variant, cell) for cell in data["library"]["cells"] if cell not in empty]


CELLS = signed_cells("st") + signed_cells("stb")


def exported(variant, cell):
    mag = magic.mag_folder(variant) / f"{cell}.mag"
    gds = magic.gds_folder(variant) / f"{cell}.gds"
    assert gds.is_file(), f"no layout {gds}: run make"
    assert mag.is_file(), f"no export {mag}: run make mag"
    assert mag.stat().st_mtime_ns >= gds.stat().st_mtime_ns, f"{mag} is older than {gds}: run make mag"
    return mag, gds


# EXPORT OF EVERY CELL
@pytest.mark.parametrize("variant,cell", CELLS)
def test_ports_read_back_in_the_schematic_order(variant, cell):
    mag, _ = exported(variant, cell)
    schematic = magic.schematic_path(variant, cell)
    ports = magic.schematic_ports(schematic, cell)
    found = magic.mag_ports(mag)
    assert [name for _, name, _, _ in found] == ports
    assert [index for index, _, _, _ in found] == list(range(1, len(ports) + 1))
    assert magic.port_problems(found, ports, magic.port_roles(schematic, cell)) == []


@pytest.mark.parametrize("variant,cell", CELLS)
def test_round_trip_keeps_every_drawn_layer(variant, cell, tmp_path):
    exported(variant, cell)
    written = magic.write_gds(magic.mag_folder(variant), cell, tmp_path / f"{cell}.gds", tmp_path / "run",
                              magic.magicrc())
    assert magic.xor(magic.gds_folder(variant) / f"{cell}.gds", written, cell) == dict.fromkeys(KEPT, 0)


@pytest.mark.parametrize("variant,cell", CELLS)
def test_each_cell_ran_alone_without_a_display(variant, cell):
    exported(variant, cell)
    log = (magic.run_folder(variant, cell) / "export.log").read_text()
    assert "Using NULL graphics device" in log and "Using the terminal as the console" in log
    assert f"save {cell}" in (magic.run_folder(variant, cell) / "export.tcl").read_text()


def test_ring_uses_the_exported_stage():
    mag, _ = exported("st", "ulvro")
    uses = [line.split() for line in mag.read_text().splitlines() if line.startswith("use ")]
    assert len(uses) == 13
    assert {tuple(words[:2]) for words in uses} == {("use", "st_stage")}
    assert all(len(words) == 3 for words in uses), "a use with a path ties the export to this folder"


def test_directions_implied_by_the_stage_schematic():
    roles = magic.port_roles(magic.schematic_path("st", "st_stage"), "st_stage")
    assert roles == {"in": ("input", "signal"), "out": ("output", "signal"), "vdd": ("bidirectional", "power"),
                     "vss": ("bidirectional", "ground")}
    found = {name: (port_class, use) for _, name, port_class, use in magic.mag_ports(exported("st", "st_stage")[0])}
    assert found == {"in": ("input", "signal"), "out": ("output", "signal"), "vdd": ("bidirectional", "power"),
                     "vss": ("bidirectional", "ground")}


# PLANTED ONE-STEP CHANGES
@pytest.fixture(scope="module")
def round_trips(tmp_path_factory):
    folder = tmp_path_factory.mktemp("round_trips")
    rcfile = magic.magicrc()
    found = {}
    for variant, cell in (("st", "st_stage"), ("stb", "tub_pair_test")):
        exported(variant, cell)
        found[cell] = (variant, magic.write_gds(magic.mag_folder(variant), cell, folder / f"{cell}.gds",
                                                folder / f"run_{cell}", rcfile))
    return found


def plant(source, target, cell, layer):
    """Move the layer's rightmost edge out by one grid step, or draw a one-step square where the cell has none."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    index = layout.layer(*LAYERS[layer])
    drawn = kdb.Region(top.shapes(index)).merged()
    if drawn.is_empty():
        top.shapes(index).insert(kdb.Box(0, 0, GRID, GRID))
    else:
        right = drawn.bbox().right
        edge = next(edge for edge in drawn.edges().each() if edge.x1 == edge.x2 == right)
        top.shapes(index).insert(kdb.Box(right, min(edge.y1, edge.y2), right + GRID, max(edge.y1, edge.y2)))
    layout.write(str(target))


@pytest.mark.parametrize("layer", KEPT)
def test_one_grid_step_on_a_kept_layer_is_found(round_trips, layer, tmp_path):
    cell = "tub_pair_test" if layer == "dnwell" else "st_stage"
    variant, written = round_trips[cell]
    planted = tmp_path / f"{cell}.gds"
    plant(magic.gds_folder(variant) / f"{cell}.gds", planted, cell, layer)
    differences = magic.xor(planted, written, cell)
    assert differences[layer] >= 1
    assert {name: count for name, count in differences.items() if name != layer} == dict.fromkeys(
        [name for name in KEPT if name != layer], 0)


def test_xor_refuses_a_missing_file_a_missing_cell_and_garbage(round_trips, tmp_path):
    _, written = round_trips["st_stage"]
    with pytest.raises(ExportError, match="no GDS at"):
        magic.xor(tmp_path / "missing.gds", written, "st_stage")
    with pytest.raises(ExportError, match="holds no cell nosuch"):
        magic.xor(written, written, "nosuch")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    with pytest.raises(ExportError, match="cannot read GDS"):
        magic.xor(garbled, written, "st_stage")


# SWAPPED PORTS IN A COPY OF THE SCRIPT
def swapped(text, first, second, lines=("port ", "if {[port ")):
    """The script with two port names exchanged on the lines that start as given."""
    names = {first: second, second: first}
    out = []
    for line in text.splitlines():
        if line.startswith(lines):
            line = re.sub(rf"\b({first}|{second})\b", lambda match: names[match.group(1)], line)
        out.append(line)
    return "\n".join(out) + "\n"


def test_swapped_ports_fail_the_comparison(tmp_path):
    exported("st", "st_stage")
    text = (magic.run_folder("st", "st_stage") / "export.tcl").read_text()
    copy = swapped(text, "in", "out")
    assert copy != text and "port out index 1" in copy and "if {[port out index] != 1}" in copy
    assert magic.run_magic(tmp_path, copy, magic.magicrc(), "export") == 0
    found = magic.mag_ports(tmp_path / "st_stage.mag")
    schematic = magic.schematic_path("st", "st_stage")
    problems = magic.port_problems(found, magic.schematic_ports(schematic, "st_stage"),
                                   magic.port_roles(schematic, "st_stage"))
    assert "ports out in vdd vss, schematic in out vdd vss" in problems


def test_script_refuses_a_port_left_off_its_index(tmp_path):
    exported("st", "st_stage")
    text = (magic.run_folder("st", "st_stage") / "export.tcl").read_text()
    copy = swapped(text, "in", "out", lines=("port in index", "port out index"))
    assert magic.run_magic(tmp_path, copy, magic.magicrc(), "export") == 1
    assert "export: no port in at index 1" in (tmp_path / "export.log").read_text()
    assert not (tmp_path / "st_stage.mag").exists()


def test_script_refuses_a_layout_without_the_cell(tmp_path):
    schematic = magic.schematic_path("st", "st_stage")
    ports = magic.schematic_ports(schematic, "st_stage")
    text = magic.script("ulvro", magic.gds_folder("st") / "st_stage.gds", ports, {}, ports, [])
    assert magic.run_magic(tmp_path, text, magic.magicrc(), "export") == 1
    assert "export: the GDS holds no cell ulvro" in (tmp_path / "export.log").read_text()
    assert not list(tmp_path.glob("*.mag"))


# INPUTS THAT STOP AN EXPORT
@pytest.fixture
def stale(tmp_path):
    """An output folder holding an older export of the stage, which a failed export must remove."""
    out = tmp_path / "mag"
    out.mkdir()
    (out / "st_stage.mag").write_text("magic\ntech sky130A\n")
    return out


def export_stage(out, tmp_path, gds=None, cell="st_stage"):
    return magic.export(cell, gds or magic.gds_folder("st") / "st_stage.gds", magic.schematic_path("st", "st_stage"),
                        out, tmp_path / "run", magic.magicrc())


def test_missing_layout_stops_the_export(stale, tmp_path):
    with pytest.raises(ExportError, match="no GDS at"):
        export_stage(stale, tmp_path, gds=tmp_path / "missing.gds")
    assert not list(stale.iterdir())


def test_layout_without_the_cell_stops_the_export(stale, tmp_path):
    with pytest.raises(ExportError, match="holds no cell st_stage .cells: nfet_lvt_test"):
        export_stage(stale, tmp_path, gds=magic.gds_folder("st") / "nfet_lvt_test.gds")
    assert not list(stale.iterdir())


def test_schematic_port_without_a_label_stops_the_export(stale, tmp_path):
    layout = kdb.Layout()
    layout.read(str(magic.gds_folder("st") / "st_stage.gds"))
    top = layout.cell("st_stage")
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == "out":
                top.shapes(index).erase(shape)
    unlabelled = tmp_path / "st_stage.gds"
    layout.write(str(unlabelled))
    with pytest.raises(ExportError, match="no label for port out"):
        export_stage(stale, tmp_path, gds=unlabelled)
    assert not list(stale.iterdir())


def test_label_that_is_no_port_of_the_schematic_stays_a_label(stale, tmp_path):
    layout = kdb.Layout()
    layout.read(str(magic.gds_folder("st") / "st_stage.gds"))
    top = layout.cell("st_stage")
    top.shapes(layout.layer(*LAYERS["met1.label"])).insert(kdb.Text("probe", kdb.Trans(-605, 30000)))
    top.shapes(layout.layer(*LAYERS["met1.pin"])).insert(kdb.Box(-645, 29960, -565, 30040))
    labelled = tmp_path / "st_stage.gds"
    layout.write(str(labelled))
    target = export_stage(stale, tmp_path, gds=labelled)
    assert [name for _, name, _, _ in magic.mag_ports(target)] == ["in", "out", "vdd", "vss"]
    assert any(line.split()[-1] == "probe" for line in target.read_text().splitlines() if "label" in line)


def test_export_replaces_the_older_file(stale, tmp_path):
    target = export_stage(stale, tmp_path)
    assert [name for _, name, _, _ in magic.mag_ports(target)] == ["in", "out", "vdd", "vss"]


def test_unset_kit_root_and_missing_startup_file(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ExportError, match="PDK_ROOT is not set"):
        magic.magicrc()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ExportError, match="no Magic startup file at .*nokit"):
        magic.magicrc()


def test_magic_missing_from_the_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExportError, match="magic is not on PATH"):
        magic.run_magic(tmp_path, "quit -noprompt\n", tmp_path / "sky130A.magicrc", "export")


# READING SCHEMATICS AND MAGIC CELLS
def test_roles_through_subcircuits_and_unknown_ones():
    path = CASES / "roles.spice"
    assert magic.schematic_ports(path, "buffer") == ["in", "out", "vdd", "vss", "tap", "pass", "elsewhere"]
    assert magic.port_roles(path, "buffer") == {
        "in": ("input", "signal"), "out": ("output", "signal"), "vdd": ("bidirectional", "power"),
        "vss": ("bidirectional", "ground"), "tap": (None, None), "pass": (None, None), "elsewhere": (None, None)}


@pytest.mark.parametrize("text,message", [
    (".subckt other a b\n.ends\n", "holds no subcircuit cell"),
    (".subckt cell a b a\n.ends\n", "names a port twice"),
    (".subckt cell\n.ends\n", "has no ports"),
    (".subckt cell a b\nXM1 a b a\n", "has no .ends"),
    ("+ a b\n", "continuation line with no statement before it"),
])
def test_schematic_that_cannot_give_the_ports(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(ExportError, match=message):
        magic.schematic_ports(path, "cell")


def test_missing_schematic(tmp_path):
    with pytest.raises(ExportError, match="schematic .*missing.spice: no such file"):
        magic.schematic_ports(tmp_path / "missing.spice", "cell")


HEAD = "magic\ntech sky130A\nmagscale 1 2\n<< labels >>\n"


@pytest.mark.parametrize("body,message", [
    ("rlabel metal1 s 0 0 1 1 4 a\nport x nsew\n", "cannot read port line"),
    ("port 1 nsew\n", "cannot read port line"),
    ("rlabel metal1 s 0 0 1 1 4 a\nport 1 nsew signal\n", "cannot read port line"),
    ("rlabel metal1 s 0 0 1 1 4 a\nport 1 nsew\nrlabel metal1 s 0 0 1 1 4 b\nport 1 nsew\n", "share an index"),
    ("rlabel metal1 s 0 0 1 1 4 a\nport 1 nsew\nrlabel metal1 s 2 2 3 3 4 a\nport 2 nsew\n", "declared twice"),
])
def test_magic_cell_with_garbled_ports(tmp_path, body, message):
    path = tmp_path / "cell.mag"
    path.write_text(HEAD + body + "<< end >>\n")
    with pytest.raises(ExportError, match=message):
        magic.mag_ports(path)


def test_file_that_is_not_a_magic_cell(tmp_path):
    with pytest.raises(ExportError, match="cannot read"):
        magic.mag_ports(tmp_path / "missing.mag")
    path = tmp_path / "cell.mag"
    path.write_text("magic\ntech sky130B\n")
    with pytest.raises(ExportError, match="not a sky130A Magic cell"):
        magic.mag_ports(path)


def test_ports_read_back_in_index_order_whatever_the_label_order(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text(HEAD + "flabel metal1 s 0 0 1 1 0 FreeSans 80 0 0 0 b\nport 2 nsew ground bidirectional\n"
                    "rlabel metal1 s 0 0 1 1 4 a\nport 1 nsew signal input\n"
                    "rlabel metal1 s 5 5 6 6 4 a\nport 1 nsew signal input\n<< end >>\n")
    found = magic.mag_ports(path)
    assert found == [(1, "a", "input", "signal"), (2, "b", "bidirectional", "ground")]
    assert magic.port_problems(found, ["a", "b"], {"a": ("input", "signal"), "b": ("bidirectional", "ground")}) == []
    assert magic.port_problems(found, ["b", "a"], {"a": ("input", "signal"), "b": ("bidirectional", "ground")}) == [
        "ports a b, schematic b a"]
    assert magic.port_problems(found, ["a", "b"], {"a": ("output", "signal"), "b": ("bidirectional", "ground")}) == [
        "port a is input signal, schematic implies output signal"]


# COMMAND LINE, on a copy of the sources
def command(root, *argv, env=None):
    return subprocess.run([sys.executable, "-m", "mantle.magic", *argv], cwd=root, capture_output=True, text=True,
                          env=env)


@pytest.fixture(scope="module")
def exported_sources(tmp_path_factory):
    """A copy of the sources with every cell of st built and exported, made once for the tests that copy it."""
    root = tmp_path_factory.mktemp("exported")
    for name in ("cells", "mantle", "ulvro", "netlists", "tests/cases"):
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    built = subprocess.run([sys.executable, "-m", "mantle.build", "st"], cwd=root, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    result = command(root, "st")
    assert result.returncode == 0, result.stderr
    return root


@pytest.fixture
def ring(exported_sources, tmp_path):
    """A copy of the sources with every cell of st, among them the stage and the ring, built and exported."""
    root = tmp_path / "root"
    shutil.copytree(exported_sources, root, symlinks=True)
    return root


ST = sorted(magic.variant_cells("st")[0])  # the cells that mantle.build draws for st


def mags(root):
    return sorted(path.name for path in (root / "build" / "mag" / "st").glob("*.mag"))


def but(*cells):
    """The .mag files of every st cell but the named ones."""
    return [f"{cell}.mag" for cell in ST if cell not in cells]


def files(folder):
    return sorted(path for path in folder.rglob("*") if path.is_file())


def snapshot(root):
    """{path: bytes} of every file of the export, to tell which were left alone."""
    return {path.relative_to(root).as_posix(): path.read_bytes() for folder in ("mag", "mag-run")
            for path in files(root / "build" / folder / "st")}


def removed(result):
    return sorted(line.split(":")[0].removeprefix("removed ") for line in result.stdout.splitlines()
                  if line.startswith("removed "))


def assert_no_use_of_a_missing_export(root):
    """No .mag left in the folder uses a cell whose .mag is gone."""
    folder = root / "build" / "mag" / "st"
    for mag in folder.glob("*.mag"):
        for name in magic.mag_uses(mag):
            assert (folder / f"{name}.mag").is_file(), f"{mag.name} uses {name}, which has no export"


@pytest.mark.parametrize("word", ["-h", "--help"])
def test_help_prints_the_usage(sources, word):
    result = command(sources, word)
    assert result.returncode == 0 and result.stdout.startswith("usage: python -m mantle.magic")


@pytest.mark.parametrize("argv", [[], ["--jobs"], ["st", "-x"], ["nosuch"], ["st", "nosuch"]])
def test_bad_arguments_are_refused(sources, argv):
    result = command(sources, *argv)
    assert result.returncode == 2 and result.stderr
    assert not (sources / "build" / "mag").exists()


def test_unknown_variant_and_unknown_cell_leave_the_export(ring):
    before = snapshot(ring)
    result = command(ring, "nosuch")
    assert result.returncode == 2 and "no cell is built for variant 'nosuch'" in result.stderr
    result = command(ring, "st", "nosuch")
    assert result.returncode == 2 and "no cell nosuch in variant 'st'" in result.stderr
    assert snapshot(ring) == before


def test_variant_without_layouts_fails_and_removes_its_exports(ring):
    folder = ring / "build" / "mag" / "stb"
    folder.mkdir(parents=True)
    (folder / "stb_tile.mag").write_text("magic\ntech sky130A\n")
    result = command(ring, "stb")
    assert result.returncode == 1 and "run make first" in result.stderr
    assert "removed build/mag/stb/stb_tile.mag: not exported" in result.stdout
    assert not list(folder.iterdir())


def test_exporting_the_stage_exports_the_ring_again(ring):
    result = command(ring, "st", "st_stage")
    assert result.returncode == 0, result.stderr
    assert [line.split(":")[0] for line in result.stdout.splitlines()] == ["st_stage", "ulvro"]


def test_failed_stage_stops_the_ring(ring):
    (ring / "netlists" / "st" / "st_stage.spice").unlink()
    result = command(ring, "st")
    assert result.returncode == 1
    assert "st_stage.spice: no such file" in result.stderr and "ulvro: not exported, because st_stage failed" in result.stderr
    assert mags(ring) == but("st_stage", "ulvro")
    assert_no_use_of_a_missing_export(ring)


def test_stale_export_is_removed_by_a_whole_export(ring):
    (ring / "build" / "mag" / "st" / "gone.mag").write_text("magic\ntech sky130A\n")
    (ring / "build" / "mag-run" / "st" / "gone").mkdir()
    (ring / "build" / "mag-run" / "st" / "gone" / "export.log").write_text("")
    result = command(ring, "st")
    assert result.returncode == 0, result.stderr
    assert removed(result) == ["build/mag-run/st/gone/export.log", "build/mag/st/gone.mag"]
    assert "removed build/mag/st/gone.mag: not built by this run" in result.stdout
    assert mags(ring) == but()
    assert sorted(path.name for path in (ring / "build" / "mag-run" / "st").iterdir()) == ST


@pytest.mark.parametrize("kit", [None, "nokit"])
def test_kit_that_cannot_be_found_removes_the_export(ring, kit):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if kit:
        env["PDK_ROOT"] = str(ring / kit)
    result = command(ring, "st", env=env)
    assert result.returncode == 1
    assert ("PDK_ROOT is not set" if kit is None else "no Magic startup file") in result.stderr
    assert mags(ring) == []
    assert not (ring / "build" / "mag-run" / "st").exists() or not files(ring / "build" / "mag-run" / "st")


def test_run_folders_are_one_for_each_cell(ring):
    runs = ring / "build" / "mag-run" / "st"
    assert sorted(path.name for path in runs.iterdir()) == ST


# FAILURES: NO EXPORT IS LEFT OF A FAILED CELL OR OF A CELL THAT USES IT
def test_asked_cell_without_its_layout_fails_and_loses_its_export(ring):
    (ring / "build" / "gds" / "st" / "nfet_lvt_test.gds").unlink()
    run = ring / "build" / "mag-run" / "st" / "nfet_lvt_test"
    earlier = [path.relative_to(ring).as_posix() for path in files(run)]
    result = command(ring, "st", "nfet_lvt_test")
    assert result.returncode == 1
    assert "no GDS at" in result.stderr and "nfet_lvt_test.gds" in result.stderr
    assert mags(ring) == but("nfet_lvt_test")
    assert not run.exists()
    assert removed(result) == sorted(["build/mag/st/nfet_lvt_test.mag", *earlier])


def test_stage_without_its_layout_fails_the_whole_export_and_the_ring(ring):
    (ring / "build" / "gds" / "st" / "st_stage.gds").unlink()
    result = command(ring, "st")
    assert result.returncode == 1
    assert "no GDS at" in result.stderr and "ulvro: not exported, because st_stage failed" in result.stderr
    assert not any(line.startswith("ulvro:") for line in result.stdout.splitlines())
    assert "removed build/mag/st/ulvro.mag: ulvro holds st_stage, which failed" in result.stdout
    assert mags(ring) == but("st_stage", "ulvro")
    assert_no_use_of_a_missing_export(ring)


@pytest.mark.parametrize("kit", [None, "nokit"])
def test_kit_that_cannot_be_found_removes_the_asked_stage_and_the_ring(ring, kit):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if kit:
        env["PDK_ROOT"] = str(ring / kit)
    before = snapshot(ring)
    result = command(ring, "st", "st_stage", env=env)
    assert result.returncode == 1
    assert mags(ring) == but("st_stage", "ulvro")
    assert "removed build/mag/st/ulvro.mag: not exported, and it holds st_stage, which was asked for" in (
        result.stdout)
    assert_no_use_of_a_missing_export(ring)
    # the cells that do not hold the stage are left as they were
    after = snapshot(ring)
    assert {path: data for path, data in before.items() if path in after} == after
    assert sorted(before.keys() - after.keys()) == removed(result)


def test_failed_export_empties_its_run_folder_and_names_what_went(ring):
    (ring / "netlists" / "st" / "st_stage.spice").unlink()
    runs = ring / "build" / "mag-run" / "st"
    earlier = [path.relative_to(ring).as_posix() for cell in ("st_stage", "ulvro") for path in files(runs / cell)]
    assert "build/mag-run/st/st_stage/export.log" in earlier and "build/mag-run/st/ulvro/ulvro.mag" in earlier
    result = command(ring, "st", "st_stage")
    assert result.returncode == 1
    assert not (runs / "st_stage").exists() and not (runs / "ulvro").exists()
    assert removed(result) == sorted(["build/mag/st/st_stage.mag", "build/mag/st/ulvro.mag", *earlier])


FAKE_MAGIC = """#!/bin/sh
# saves the cell of the script, the last argument, with no ports
for script; do :; done
cell=$(sed -n 's/^save //p' "$script")
printf 'magic\\ntech sky130A\\n' > "$cell.mag"
echo "fake magic ran $script"
"""


def test_failed_magic_run_keeps_only_its_own_script_and_log(ring, tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "magic").write_text(FAKE_MAGIC)
    (bin_folder / "magic").chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    run = ring / "build" / "mag-run" / "st" / "st_stage"
    result = command(ring, "st", "st_stage", env=env)
    assert result.returncode == 1
    assert "st_stage: ports none, schematic in out vdd vss" in result.stderr
    assert sorted(path.name for path in run.iterdir()) == ["export.log", "export.tcl"]
    assert "fake magic ran export.tcl" in (run / "export.log").read_text()
    assert "build/mag/st/st_stage.mag" in removed(result)
    assert "build/mag-run/st/st_stage/st_stage.mag" in removed(result)
    assert "build/mag-run/st/st_stage/export.log" not in removed(result)
    assert mags(ring) == but("st_stage", "ulvro")


@pytest.mark.parametrize("broken", ["ulvro", "st_stage"])
def test_unreadable_layout_of_another_cell_spares_the_asked_one(ring, broken):
    gds = ring / "build" / "gds" / "st" / f"{broken}.gds"
    gds.write_bytes(gds.read_bytes()[:100])
    before = snapshot(ring)
    result = command(ring, "st", "nfet_lvt_test")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("nfet_lvt_test: ") and len(result.stdout.splitlines()) == 1
    after = snapshot(ring)
    assert before.keys() == after.keys()
    assert {path for path in before if before[path] != after[path]} <= {
        "build/mag/st/nfet_lvt_test.mag", "build/mag-run/st/nfet_lvt_test/export.log",
        "build/mag-run/st/nfet_lvt_test/export.tcl", "build/mag-run/st/nfet_lvt_test/nfet_lvt_test.mag"}
    assert (ring / "build" / "mag" / "st" / "nfet_lvt_test.mag").stat().st_mtime_ns >= gds.stat().st_mtime_ns


def test_unreadable_ring_layout_removes_the_ring_when_the_stage_is_asked(ring):
    gds = ring / "build" / "gds" / "st" / "ulvro.gds"
    gds.write_bytes(gds.read_bytes()[:100])
    result = command(ring, "st", "st_stage")
    assert result.returncode == 1
    assert "cannot read GDS" in result.stderr and "ulvro.gds" in result.stderr
    assert result.stdout.count("st_stage: ") == 1
    assert "removed build/mag/st/ulvro.mag: not exported, and it holds st_stage, which was asked for" in (
        result.stdout)
    assert mags(ring) == but("ulvro")
    assert_no_use_of_a_missing_export(ring)


# WORKERS
def test_usable_cores_follow_the_affinity_and_fall_back_to_the_count(monkeypatch):
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {2, 5, 7}, raising=False)
    assert magic.usable_cores() == 3
    monkeypatch.delattr(os, "sched_getaffinity")
    assert magic.usable_cores() == 64
    monkeypatch.setattr(os, "cpu_count", lambda: None)
    assert magic.usable_cores() == 1


def test_export_starts_one_worker_for_each_usable_core(ring, monkeypatch, capsys):
    """main, run here on the copy, asks the pool for as many workers as the affinity gives, not the machine."""
    monkeypatch.setattr(magic, "ROOT", ring)
    monkeypatch.setattr(build, "ROOT", ring)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    asked = []
    real = concurrent.futures.ThreadPoolExecutor

    def recording(max_workers=None, **others):
        asked.append(max_workers)
        return real(max_workers=max_workers, **others)

    monkeypatch.setattr(concurrent.futures, "ThreadPoolExecutor", recording)
    status = magic.main(["st"])
    out, err = capsys.readouterr()
    assert status == 0, err
    assert asked == [2]
    assert all(f"{cell}: " in out and f"-> build/mag/st/{cell}.mag" in out for cell in ST)
