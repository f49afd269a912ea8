import math
import re

import pytest

from mantle.build import ROOT
from mantle.ngspice import run

DECK = ROOT / "benches" / "pfet_width_bins.sp"

TT_PER_UM = {  # nA per um at |VGS| = |VDS| = 150 mV
    "ip_per_um_1p68": 2.38,
    "ip_per_um_3p36": 1.47,
    "ip_per_um_6p72": 0.62,
    "ip_per_um_10": 0.60,
}


# PARSER

def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(ip_per_um_\w+)\s*=\s*(.*?)\s*$", line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"not a number: {line!r}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing from the ngspice output: {', '.join(missing)}")
    return {name: figures[name] for name in names}


def test_parser_reads_ngspice_print_lines():
    text = "No. of Data Rows : 1\nip_per_um_1p68 = 2.381262e+00\nip_per_um_10 = 6.035508e-01\n"
    assert parse_figures(text, ["ip_per_um_1p68", "ip_per_um_10"]) == {
        "ip_per_um_1p68": 2.381262,
        "ip_per_um_10": 0.6035508,
    }


@pytest.mark.parametrize("text", [
    "ip_per_um_1p68 = 2.381262e+00\n",
    "ip_per_um_1p68 = 2.381262e+00\nip_per_um_10 = 6.03e-0x\n",
    "ip_per_um_1p68 = 2.381262e+00\nip_per_um_10 = \n",
    "ip_per_um_1p68 = 2.381262e+00\nip_per_um_10 = nan\n",
    "",
])
def test_parser_rejects_garbled_or_missing_lines(text):
    with pytest.raises(ValueError):
        parse_figures(text, ["ip_per_um_1p68", "ip_per_um_10"])


# NGSPICE RUN

def deck_at(corner):
    text, count = re.subn(r"(?m)^(\.lib\s+\S+\s+)\w+\s*$", rf"\g<1>{corner}", DECK.read_text())
    assert count == 1, "the deck must hold exactly one .lib line"
    return text


@pytest.fixture(scope="module")
def tt_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("width_bins")
    (folder / DECK.name).write_text(deck_at("tt"))
    return parse_figures(run(folder / DECK.name, folder), list(TT_PER_UM))


# TT CORNER

@pytest.mark.parametrize("name", list(TT_PER_UM))
def test_tt_current_per_um_matches_the_table(tt_figures, name):
    assert tt_figures[name] == pytest.approx(TT_PER_UM[name], rel=0.05)


def test_narrow_finger_carries_over_twice_the_current_per_um(tt_figures):
    assert tt_figures["ip_per_um_1p68"] > 2 * tt_figures["ip_per_um_6p72"]
