import re
import shutil

import numpy

from conftest import ROOT
from mantle.ngspice import run
from ulvro import startup

SIGNOFF = ROOT / "build" / "signoff" / "ulvro-st"
SAMPLE_RUN = SIGNOFF / "spec" / "startup" / "tt_vdd_0.15_sample_1"
SPICEINIT = SIGNOFF / "spice" / ".spiceinit"
THREE_PULSE_SEED = 612320006  # sample 6 of signoff sim ... startup trip --corner tt --samples 40 --seed 20261232


def cards(lines):
    """The lines that ngspice reads, as signoff writes them into a run: no comments, blank lines or .end."""
    kept = [line.strip() for line in lines]
    return "\n".join(line for line in kept if line and not line.startswith("*") and line != ".end")


def test_sample_that_starts_with_three_pulses_is_measured_after_it_drops_to_one(tmp_path):
    # signoff's own deck and header for the first tt mismatch sample of the classic ring, with the seed of the
    # sample that came up in the three-pulse mode; its .spiceinit sets the HSPICE compatibility that signoff uses
    for path in (SAMPLE_RUN / "run.sp", SAMPLE_RUN / "cells.spice", SPICEINIT):
        assert path.exists(), f"{path} is missing: run signoff run signoff/ulvro.toml -D variant=st"
    deck = (SAMPLE_RUN / "run.sp").read_text()
    assert cards((ROOT / "benches" / "startup.sp").read_text().splitlines()[1:]) in cards(deck.splitlines()), \
        "signoff's run is not of this tree's bench"
    deck, seeds = re.subn(r"(?m)^\.option seed=1\b", f".option seed={THREE_PULSE_SEED}", deck)
    assert seeds == 1, "signoff's run of sample 1 holds no '.option seed=1' line"
    (tmp_path / "run.sp").write_text(deck)
    shutil.copy(SAMPLE_RUN / "cells.spice", tmp_path)
    shutil.copy(SPICEINIT, tmp_path)

    run(tmp_path / "run.sp", tmp_path)
    found = startup.measure(tmp_path)
    counts = startup.read_counts(tmp_path / startup.COUNTS)
    waves = startup.read_waves(tmp_path / startup.WAVES)
    time = numpy.asarray(waves["time"])
    pairs = startup.pulse_count(waves, counts["vh"])

    assert pairs[(time > 1e-3) & (time < counts["t1"])].min() == 3
    assert 4e-3 < counts["t1"] < 6e-3
    assert found["pulses"] == 1
    assert found["started"] == 1
    assert 480 < found["freq_hz"] < 560
