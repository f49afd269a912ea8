import json

import pytest

from mantle.sizes import ROOT, Sizes, load
from mantle.tech import RuleError

SIZES = sorted((ROOT / "netlists").glob("*/ulvro.sizes.json"))
BASE = {
    "variant": "st", "stages": 13, "l_um": 0.5, "wn_unit_um": 55, "wp_unit_um": 3.36,
    "units": {"n0": 2, "n1": 1, "n2": 1, "p0": 2, "p1": 1, "p2": 1}, "fingers_per_unit": 2,
}


def sizes(**changes):
    data = json.loads(json.dumps(BASE))
    for key, value in changes.items():
        if key in data["units"]:
            data["units"][key] = value
        else:
            data[key] = value
    return Sizes(data)


@pytest.mark.parametrize("path", SIZES, ids=[p.parent.name for p in SIZES])
def test_no_pfet_below_3_36_um(path):
    found = load(path.parent.name, path)
    assert found.narrow_pfets() == []
    assert all(found.finger(name) >= 420 for name in ("p0", "p1", "p2", "n0", "n1", "n2"))


def test_sizes_file_exists_for_the_classic_ring():
    assert [p.parent.name for p in SIZES] == ["st"]


def test_pfet_one_step_under_3_36_um_is_flagged():
    assert sizes(wp_unit_um=3.35).narrow_pfets() == ["p1", "p2"]
    assert sizes(wp_unit_um=3.36).narrow_pfets() == []


def test_the_narrow_one_is_named_in_either_order():
    assert sizes(wp_unit_um=1.68, p1=2, p2=1).narrow_pfets() == ["p2"]
    assert sizes(wp_unit_um=1.68, p1=1, p2=2).narrow_pfets() == ["p1"]


def test_eighth_of_a_finger_is_refused():
    # one eighth of every 1.68 um finger, as the plan's fault would draw it
    with pytest.raises(RuleError):
        from mantle.devices import check_size
        check_size(sizes(wp_unit_um=0.42).finger("p1"), 500)


def test_missing_key_is_refused():
    data = dict(BASE)
    del data["wp_unit_um"]
    with pytest.raises(ValueError, match="wp_unit_um"):
        Sizes(data)


def test_unknown_device_is_refused():
    data = json.loads(json.dumps(BASE))
    data["units"]["p3"] = 1
    with pytest.raises(ValueError, match="units"):
        Sizes(data)


def test_unit_that_splits_off_grid_is_refused():
    with pytest.raises(RuleError, match="grid"):
        sizes(wp_unit_um=3.365)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load("st", tmp_path / "ulvro.sizes.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ulvro.sizes.json"
    path.write_text('{"variant": "st", "stages": 13,')
    with pytest.raises(ValueError, match="not JSON"):
        load("st", path)


def test_wrong_variant_fails(tmp_path):
    path = tmp_path / "ulvro.sizes.json"
    path.write_text(json.dumps(BASE))
    with pytest.raises(ValueError, match="variant"):
        load("stb", path)
