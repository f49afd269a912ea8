import re

from mantle.sizes import ROOT, load
from mantle.stage import spice_lines

NETLISTS = ROOT / "netlists" / "st"


def devices(path):
    return [line for line in path.read_text().splitlines() if line.startswith("X")]


def test_hand_written_stage_splits_fingers_as_the_layout():
    nets = {name: name for name in ("in", "out", "vdd", "vss", "x", "y")}
    assert devices(NETLISTS / "st_stage.spice") == spice_lines(load("st"), "", nets)


def test_committed_ring_is_what_the_writer_types():
    import importlib.util
    spec = importlib.util.spec_from_file_location("write_ring", ROOT / "netlists" / "write_ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (NETLISTS / "ulvro.spice").read_text() == module.ring("st")


def test_ring_stage_k_reads_the_one_before():
    inputs, outputs = {}, {}
    for line in devices(NETLISTS / "ulvro.spice"):
        name, drain, gate, source = line.split()[:4]
        stage = int(re.match(r"XM(\d+)_", name).group(1))
        if "_N0" in name:
            inputs[stage] = gate
        if "_N1" in name:
            outputs[stage] = {drain, source} - {f"x{stage}"}
    assert sorted(inputs) == list(range(1, 14))
    for stage in range(1, 14):
        assert outputs[stage] == {f"o{stage}"}
        assert inputs[stage] == f"o{13 if stage == 1 else stage - 1}"


def test_ring_ports():
    header = [line for line in (NETLISTS / "ulvro.spice").read_text().splitlines() if line.startswith(".subckt")]
    assert header == [".subckt ulvro vdd vss " + " ".join(f"o{k}" for k in range(1, 14))]


def test_ring_holds_208_fingers_of_the_stage_widths():
    lines = devices(NETLISTS / "ulvro.spice")
    assert len(lines) == 13 * 16
    widths = {re.search(r"W=(\S+)", line).group(1) for line in lines}
    assert widths == {"27.5", "1.68"}


def test_no_m_on_any_netlist():
    for path in ROOT.glob("netlists/*/*.spice"):
        for line in path.read_text().splitlines():
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), f"{path.name}: {line}"
