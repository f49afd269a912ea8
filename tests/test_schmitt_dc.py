import os
import pathlib

import pytest

from dc_runs import run, write_run
from mantle.ngspice import read_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "schmitt_dc.sp"
VDD = 1.8
STEP = 0.01  # the deck's sweep step, V
HYSTERESIS = VDD / 4  # least distance between the two thresholds that the plain sweeps must show
MODELS = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]  # as signoff starts ngspice


def kit_cards():
    """The kit's models at tt, included as signoff includes them."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AssertionError("PDK_ROOT is not set, so the kit's models cannot be found")
    combined = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    cards = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    cards += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    return cards + [f".include {combined / name}" for name in MODELS] + [".temp 27"]


def passes(inputs, outputs, level):
    """Each input at which the output passes level, by linear interpolation, as (input, slope sign)."""
    found = []
    for k in range(len(inputs) - 1):
        low, high = outputs[k] - level, outputs[k + 1] - level
        if (low < 0) != (high < 0):
            at = inputs[k] + (inputs[k + 1] - inputs[k]) * low / (low - high)
            slope = (outputs[k + 1] - outputs[k]) / (inputs[k + 1] - inputs[k])
            found.append((at, 1 if slope > 0 else -1))
    return found


def sweeps(tmp_path, hsa):
    """Each direction's passes of VDD/2, and the CPU seconds of the run."""
    folder = tmp_path / ("hsa" if hsa else "plain")
    write_run(folder, DECK, kit_cards(), INIT + ["set ngbehavior=hsa"] * hsa)
    seconds = run(folder)
    found = {}
    for direction in ("up", "down"):
        columns = read_columns(folder / f"{direction}.dat", ["v(in)", "v(out)"])
        found[direction] = passes(columns["v(in)"], columns["v(out)"], VDD / 2)
    print(f"{folder.name}: {found} in {seconds:.2f} CPU-s")
    return found


def test_passes_of_a_known_curve_in_both_directions():
    inputs = [0.0, 0.5, 1.0, 1.5]
    assert passes(inputs, [0.0, 0.0, 1.8, 1.8], 0.9) == [(0.75, 1)]
    assert passes(inputs[::-1], [1.8, 0.0, 0.0, 0.0], 0.9) == [(1.25, 1)]
    assert passes(inputs, [0.0, 1.8, 0.0, 1.8], 0.9) == [(0.25, 1), (0.75, -1), (1.25, 1)]
    assert passes(inputs, [0.0, 0.0, 0.0, 0.0], 0.9) == []


def test_hsa_sweeps_the_unstable_branch_and_the_plain_sweep_shows_both_thresholds(tmp_path):
    plain = sweeps(tmp_path, hsa=False)
    assert [sense for _, sense in plain["up"]] == [1] and [sense for _, sense in plain["down"]] == [1], \
        "without hsa a sweep did not pass mid-supply exactly once, with the input"
    rising, falling = plain["up"][0][0], plain["down"][0][0]
    assert rising - falling > HYSTERESIS

    hsa = sweeps(tmp_path, hsa=True)
    middle = {direction: [at for at, sense in found if sense < 0 and falling < at < rising]
              for direction, found in hsa.items()}
    assert middle["up"] and middle["down"], "under hsa a sweep did not pass mid-supply against its input"
    assert min(abs(up - down) for up in middle["up"] for down in middle["down"]) < STEP

    # every point solved afresh, so both directions pass at the same inputs
    up, down = sorted(hsa["up"]), sorted(hsa["down"])
    assert [sense for _, sense in up] == [sense for _, sense in down]
    assert [at for at, _ in up] == pytest.approx([at for at, _ in down], abs=1e-3)
