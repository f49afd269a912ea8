import json
import os
import pathlib
import stat
import subprocess
import sys

import pytest

from mantle.build import ROOT
from mantle.output import replace, write_text

from test_sizes import EIGHTH

@pytest.fixture
def tree(sources):
    """A copy of the sources, built once, so that a test may break its sizes file."""
    assert run(sources, "ulvro.netlists").returncode == 0
    assert run(sources, "mantle.build").returncode == 0
    return sources


def run(root, module, *argv, variant="st"):
    return subprocess.run([sys.executable, "-m", module, variant, *argv], cwd=root, capture_output=True, text=True)


def outputs(root):
    return {path.relative_to(root).as_posix(): path.stat().st_mtime_ns
            for folder in ("build/gds/st", "build/records/st", "netlists/st") for path in (root / folder).iterdir()}


def sizes_file(root, variant="st"):
    return root / "netlists" / variant / "ulvro.sizes.json"


# FAILED BUILDS
@pytest.mark.parametrize("text", ["", "{", '{"variant": "st"}'])
def test_failed_build_leaves_no_output_of_the_stage(tree, text):
    sizes_file(tree).write_text(text)
    netlists = run(tree, "ulvro.netlists")
    layouts = run(tree, "mantle.build")
    assert netlists.returncode == 1 and "ulvro.sizes.json" in netlists.stderr
    assert layouts.returncode == 1 and "st_stage" in layouts.stderr
    assert "Traceback" not in netlists.stderr + layouts.stderr
    left = set(outputs(tree))
    for name in ("build/gds/st/st_stage.gds", "build/records/st/st_stage.json", "netlists/st/st_stage.spice",
                 "netlists/st/ulvro.spice"):
        assert name not in left
    assert {"build/gds/st/nfet_lvt_test.gds", "build/gds/st/pfet_lvt_test.gds"} <= left
    assert not [name for name in left if pathlib.Path(name).name.startswith(".")]


def test_plan_that_cannot_be_placed_fails_both_views(tree):
    # three odd counts leave no mirror image, and the placer's search stops at its step count
    data = json.loads(sizes_file(tree).read_text())
    for name, count in (("n0", 25), ("n1", 13), ("n2", 11)):
        data["n"][name].update(units=count, fingers_per_unit=1)
    sizes_file(tree).write_text(json.dumps(data))
    for module in ("ulvro.netlists", "mantle.build"):
        result = run(tree, module)
        assert result.returncode == 1 and "counts 25:13:11 cannot be mirrored" in result.stderr
    left = set(outputs(tree))
    assert not {"build/gds/st/st_stage.gds", "build/records/st/st_stage.json", "netlists/st/ulvro.spice"} & left


def test_override_cells_come_and_go_with_the_file(tree):
    data = json.loads(sizes_file(tree).read_text())
    data["overrides"] = {"7": EIGHTH}
    sizes_file(tree).write_text(json.dumps(data))
    assert run(tree, "ulvro.netlists").returncode == 0
    assert run(tree, "mantle.build").returncode == 0
    assert {"build/gds/st/st_stage_7.gds", "build/records/st/st_stage_7.json",
            "netlists/st/st_stage_7.spice"} <= set(outputs(tree))

    del data["overrides"]
    sizes_file(tree).write_text(json.dumps(data))
    assert run(tree, "ulvro.netlists").returncode == 0
    assert run(tree, "mantle.build").returncode == 0
    assert not [name for name in outputs(tree) if "st_stage_7" in name]


def test_unknown_cell_is_an_error(tree):
    before = outputs(tree)
    result = run(tree, "mantle.build", "no_such_cell")
    assert result.returncode == 2
    assert "no_such_cell" in result.stderr and "st_stage" in result.stderr
    assert outputs(tree) == before


def test_unknown_variant_is_an_error(tree):
    result = subprocess.run([sys.executable, "-m", "mantle.build", "nokit"], cwd=tree, capture_output=True,
                            text=True)
    assert result.returncode == 2 and "nokit" in result.stderr


def test_one_named_cell_is_built_alone(tree):
    before = outputs(tree)
    assert run(tree, "mantle.build", "nfet_lvt_test").returncode == 0
    after = outputs(tree)
    assert after.keys() == before.keys()
    changed = {name for name in after if after[name] != before[name]}
    assert changed == {"build/gds/st/nfet_lvt_test.gds"}


def test_one_cell_build_of_refused_sizes_removes_its_record(tree):
    data = json.loads(sizes_file(tree).read_text())
    data["l_um"] = 0.34
    sizes_file(tree).write_text(json.dumps(data))
    assert "build/records/st/st_stage.json" in outputs(tree)
    result = run(tree, "mantle.build", "st_stage")
    assert result.returncode == 1 and "poly.1b" in result.stderr
    left = set(outputs(tree))
    assert not {"build/gds/st/st_stage.gds", "build/records/st/st_stage.json", "build/gds/st/ulvro.gds"} & left
    assert "build/gds/st/nfet_lvt_test.gds" in left


def test_every_output_that_refused_sizes_remove_is_named(tree):
    before = set(outputs(tree))
    sizes_file(tree).write_text("{")
    printed = run(tree, "ulvro.netlists").stdout + run(tree, "mantle.build").stdout
    gone = before - set(outputs(tree))
    named = [line.split()[1].rstrip(":") for line in printed.splitlines() if line.startswith("removed ")]
    assert gone == {"netlists/st/st_stage.spice", "netlists/st/ulvro.spice", "build/gds/st/st_stage.gds",
                    "build/records/st/st_stage.json", "build/gds/st/ulvro.gds"}
    assert sorted(named) == sorted(gone)


def test_narrow_pfet_is_drawn_with_a_warning(tree):
    data = json.loads(sizes_file(tree).read_text())
    data["p"]["p2"] = {"units": 1, "fingers_per_unit": 2, "finger_um": 1.67}
    sizes_file(tree).write_text(json.dumps(data))
    result = run(tree, "mantle.build")
    assert result.returncode == 0, result.stderr
    warnings = [line for line in result.stderr.splitlines() if line.startswith("warning: ")]
    assert len(warnings) == 1, result.stderr
    assert "p2 is 3.34 um wide in all, under 3.36 um" in warnings[0]
    assert "one-eighth fault (pfet_eighth) cannot be drawn" in warnings[0]


def test_committed_sizes_give_no_warning(tree):
    for variant in ("st", "stb"):
        assert "warning" not in run(tree, "mantle.build", variant=variant).stderr


@pytest.mark.parametrize("word", ["-h", "--help"])
def test_help_prints_the_usage_and_writes_nothing(tree, word):
    before = outputs(tree)
    for module in ("mantle.build", "ulvro.netlists", "mantle.check", "mantle.wirecap"):
        result = subprocess.run([sys.executable, "-m", module, word], cwd=tree, capture_output=True, text=True)
        assert result.returncode == 0 and result.stdout.startswith(f"usage: python -m {module}"), module
    assert outputs(tree) == before
    assert not (tree / "build" / "gds" / word).exists()


def test_unknown_option_is_refused(tree):
    result = subprocess.run([sys.executable, "-m", "mantle.build", "--variant"], cwd=tree, capture_output=True,
                            text=True)
    assert result.returncode == 2 and result.stderr.startswith("usage: python -m mantle.build")


def test_netlist_arguments_are_checked_before_anything_is_written(tree):
    before = outputs(tree)
    result = subprocess.run([sys.executable, "-m", "ulvro.netlists", "st", "extra"], cwd=tree, capture_output=True,
                            text=True)
    assert result.returncode == 2 and "'extra'" in result.stderr
    assert outputs(tree) == before


# BULK-DRIVEN VARIANT
def test_bulk_driven_build_writes_its_own_cells(tree):
    assert run(tree, "ulvro.netlists", variant="stb").returncode == 0
    assert run(tree, "mantle.build", variant="stb").returncode == 0
    built = sorted(path.name for path in (tree / "build" / "gds" / "stb").iterdir())
    assert built == ["stb_tile.gds", "tub_pair_test.gds"]
    assert not list((tree / "netlists" / "stb").glob("st_stage*"))


def tile_devices(root):
    return [line for line in (root / "netlists" / "stb" / "stb_tile.spice").read_text().splitlines()
            if line.startswith("X")]


def test_changed_sizes_change_every_device_line_of_the_tile(tree):
    assert run(tree, "ulvro.netlists", variant="stb").returncode == 0
    before = tile_devices(tree)
    case = (tree / "tests" / "cases" / "stb_tile_probe.sizes.json").read_text()
    sizes_file(tree, "stb").write_text(case)
    assert run(tree, "ulvro.netlists", variant="stb").returncode == 0
    after = tile_devices(tree)
    assert before and after
    assert not set(before) & set(after)
    for line in after:
        assert line.split()[-2:] == (["W=5.07", "L=0.48"] if "nfet" in line else ["W=1.33", "L=0.48"]), line


def test_refused_sizes_remove_the_tile_schematic(tree):
    assert run(tree, "ulvro.netlists", variant="stb").returncode == 0
    data = json.loads(sizes_file(tree, "stb").read_text())
    for name, count in (("n0", 25), ("n1", 13), ("n2", 11)):
        data["n"][name].update(units=count, fingers_per_unit=1)
    sizes_file(tree, "stb").write_text(json.dumps(data))
    result = run(tree, "ulvro.netlists", variant="stb")
    assert result.returncode == 1 and "counts 25:13:11 cannot be mirrored" in result.stderr
    assert sorted(path.name for path in (tree / "netlists" / "stb").glob("*.spice")) == ["tub_pair_test.spice"]


def test_bulk_driven_override_leaves_no_tile(tree):
    assert run(tree, "mantle.build", variant="stb").returncode == 0
    path = sizes_file(tree, "stb")
    data = json.loads(path.read_text())
    data["overrides"] = {"7": EIGHTH}
    path.write_text(json.dumps(data))
    result = run(tree, "mantle.build", variant="stb")
    assert result.returncode == 1 and "stage 7" in result.stderr
    built = sorted(found.name for found in (tree / "build" / "gds" / "stb").iterdir())
    assert built == ["tub_pair_test.gds"]


# WRITES THROUGH A TEMPORARY FILE
def test_write_that_fails_half_way_leaves_the_old_file_and_no_temporary(tmp_path):
    target = tmp_path / "cell.gds"
    target.write_text("old")

    def half(temporary):
        pathlib.Path(temporary).write_text("half")
        raise RuntimeError("stopped")

    with pytest.raises(RuntimeError):
        replace(target, half)
    assert target.read_text() == "old"
    assert [path.name for path in tmp_path.iterdir()] == ["cell.gds"]


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640), (0o002, 0o664)])
def test_written_file_takes_the_mode_of_the_umask(tmp_path, mask, mode):
    old = os.umask(mask)
    try:
        write_text(tmp_path / "ulvro.spice", "* title\n.end\n")
        replace(tmp_path / "cell.gds", lambda temporary: pathlib.Path(temporary).write_bytes(b"gds"))
    finally:
        os.umask(old)
    for name in ("ulvro.spice", "cell.gds"):
        assert stat.S_IMODE((tmp_path / name).stat().st_mode) == mode, name


def test_write_moves_the_whole_file_into_place(tmp_path):
    target = tmp_path / "deep" / "ulvro.spice"
    write_text(target, "* title\n.end\n")
    assert target.read_text() == "* title\n.end\n"
    assert [path.name for path in target.parent.iterdir()] == ["ulvro.spice"]


HALF_WRITER = '''
NAME = "half_writer"
VARIANTS = ("st",)


class Half:
    def write(self, path):
        open(path, "w").write("half")
        raise OSError("device full")


def build(variant, name=NAME):
    return Half()
'''


def test_layout_that_fails_while_written_leaves_no_layout(tree):
    (tree / "cells" / "half_writer.py").write_text(HALF_WRITER)
    old = tree / "build" / "gds" / "st" / "half_writer.gds"
    old.write_text("an older layout")
    result = run(tree, "mantle.build")
    assert result.returncode == 1 and "device full" in result.stderr
    assert not old.exists()
    assert not [name for name in outputs(tree) if pathlib.Path(name).name.startswith(".")]
    assert "build/gds/st/st_stage.gds" in outputs(tree)


def test_named_cell_of_a_broken_sizes_file_is_removed(tree):
    sizes_file(tree).write_text("{")
    result = run(tree, "mantle.build", "st_stage")
    assert result.returncode == 1 and "ulvro.sizes.json" in result.stderr
    assert "build/gds/st/st_stage.gds" not in outputs(tree)


# A SIZES FILE THAT FAILS TO LOAD
OTHER = {"st": "stb", "stb": "st"}


def changed_key(key, value):
    def change(text):
        data = json.loads(text)
        data[key] = value(data) if callable(value) else value
        return json.dumps(data)
    return change


# a folder stands in the file's place as the unreadable file, because root reads a file of any mode
BROKEN = {
    "missing": None,
    "unreadable": "folder",
    "not UTF-8": b'\xff{"variant": "st"}',
    "not JSON": "{",
    "wrong schema": lambda text: text.replace('"l_um"', '"length_um"'),
    "another variant": changed_key("variant", lambda data: OTHER[data["variant"]]),
    "stage 14": changed_key("overrides", {"14": EIGHTH}),
}
COMMANDS = {
    "st": [("mantle.build", "st_stage"), ("mantle.build",), ("ulvro.netlists",)],
    "stb": [("mantle.build", "stb_tile"), ("mantle.build",), ("ulvro.netlists",)],
}


def break_sizes(path, how):
    broken = BROKEN[how]
    text = path.read_text()
    path.unlink()
    if broken == "folder":
        path.mkdir()
    elif isinstance(broken, bytes):
        path.write_bytes(broken)
    elif isinstance(broken, str):
        path.write_text(broken)
    elif broken is not None:
        path.write_text(broken(text))


@pytest.mark.parametrize("variant", ["st", "stb"])
@pytest.mark.parametrize("how", list(BROKEN))
def test_failed_load_is_reported_once_with_the_file(sources, variant, how):
    path = sizes_file(sources, variant)
    break_sizes(path, how)
    for command in COMMANDS[variant]:
        result = run(sources, command[0], *command[1:], variant=variant)
        lines = result.stderr.splitlines()
        assert result.returncode == 1, (command, result.stderr)
        assert len(lines) == 1, (command, result.stderr)
        assert str(path) in lines[0], (command, result.stderr)
        assert "Traceback" not in result.stderr and "no cell" not in result.stderr, command


def test_unknown_cell_beside_a_good_sizes_file_is_still_named(sources):
    result = run(sources, "mantle.build", "st_stag")
    assert result.returncode == 2 and "no cell st_stag" in result.stderr


def test_netlist_set_that_fails_while_written_is_removed_whole(tmp_path, monkeypatch):
    import ulvro.netlists as netlists

    (tmp_path / "ulvro.spice").write_text("* an older ring\n")

    def failing(path, text):
        if path.name == "ulvro.spice":
            raise OSError("device full")
        write_text(path, text)

    monkeypatch.setattr(netlists, "folder", lambda variant: tmp_path)
    monkeypatch.setattr(netlists, "write_text", failing)
    assert netlists.main(["st"]) == 1
    assert list(tmp_path.iterdir()) == []
